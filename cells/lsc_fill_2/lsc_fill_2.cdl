* lsc_fill_2: filler, 2 site(s): rails and nwell (no VDDL track: a VDDH row; lsc_filll_2 carries it)
.SUBCKT lsc_fill_2 VDDH VSS VPB VNB
.ENDS
