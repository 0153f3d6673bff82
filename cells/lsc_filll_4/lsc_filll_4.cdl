* lsc_filll_4: filler for a VDDL row, 4 site(s): rails, nwell and the VDDL met2 track only
.SUBCKT lsc_filll_4 VDDH VDDL VSS VPB VNB
.ENDS
