* lsc_fill_8: filler, 8 site(s): rails and nwell (no VDDL track: a VDDH row; lsc_filll_8 carries it)
.SUBCKT lsc_fill_8 VDDH VSS VPB VNB
.ENDS
