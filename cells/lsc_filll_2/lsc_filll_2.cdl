* lsc_filll_2: filler for a VDDL row, 2 site(s): rails, nwell and the VDDL met2 track only
.SUBCKT lsc_filll_2 VDDH VDDL VSS VPB VNB
.ENDS
