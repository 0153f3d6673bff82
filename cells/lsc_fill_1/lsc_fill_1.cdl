* lsc_fill_1: filler, 1 site(s): rails and nwell (no VDDL track: a VDDH row; lsc_filll_1 carries it)
.SUBCKT lsc_fill_1 VDDH VSS VPB VNB
.ENDS
