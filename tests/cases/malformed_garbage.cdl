* malformed: a line that is not CDL
.SUBCKT lsc_bad A Y VDDH VDDL VSS VPB VNB
this is not a device
.ENDS
