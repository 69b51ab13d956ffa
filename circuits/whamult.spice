* ---------------------------------------------------------------------------
* whamult.spice  multiplier top level
* ---------------------------------------------------------------------------

.subckt whamult VDD VSS XP XN YP YN IBIAS CLK EN OUTP OUTN COMP TRIM5 TRIM4
+ TRIM3 TRIM2 TRIM1 TRIM0 CAL

XSW VDD VSS XP XN YP YN GXP GXN GYP GYN YMID XMID CAL whamult_cal_switch
XCORE VDD VSS GXP GXN GYP GYN YMID XMID OUTP OUTN VBP VBPC VBPT
+ whamult_core
XLOAD VDD VSS OUTP OUTN VOCM VBPT SGP SGN whamult_load
XDAC VDD VSS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL EN SGN SGP VBPT VBP
+ whamult_trim_dac
XPRE VDD VSS OUTP OUTN PO PN VBN CAL whamult_preamp
XLAT VDD VSS PO PN CLK COMP CAL whamult_latch
XBIAS VDD VSS IBIAS EN VBN VBP VBPC VOCM whamult_bias

* wire loads between cells (estimate)
CwGXP GXP VSS 30f
CwGXN GXN VSS 30f
CwGYP GYP VSS 20f
CwGYN GYN VSS 20f
CwOUTP OUTP VSS 40f
CwOUTN OUTN VSS 40f
CwPO PO VSS 10f
CwPN PN VSS 10f
CwVBPT VBPT VSS 30f
CwVOCM VOCM VSS 20f
CwSGP SGP VSS 20f
CwSGN SGN VSS 20f
.ends whamult
