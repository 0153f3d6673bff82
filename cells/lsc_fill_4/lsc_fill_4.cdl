* lsc_fill_4: filler, 4 site(s): rails and nwell (no VDDL track: a VDDH row; lsc_filll_4 carries it)
.SUBCKT lsc_fill_4 VDDH VSS VPB VNB
.ENDS
