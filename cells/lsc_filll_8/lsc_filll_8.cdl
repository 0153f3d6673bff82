* lsc_filll_8: filler for a VDDL row, 8 site(s): rails, nwell and the VDDL met2 track only
.SUBCKT lsc_filll_8 VDDH VDDL VSS VPB VNB
.ENDS
