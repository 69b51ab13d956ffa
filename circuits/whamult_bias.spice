* ---------------------------------------------------------------------------
* whamult_bias.spice  bias lines and common-mode reference from IBIAS
* ---------------------------------------------------------------------------
* EN low opens the IBIAS path, grounds VBN, lifts VBP and VBPC to VDD and
* cuts the VOCM divider, so every block of the IP draws leakage only.

.subckt whamult_bias VDD VSS IBIAS EN VBN VBP VBPC VOCM

* enable buffer
XIE1P ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XIE1N ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XIE2P ENI ENB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XIE2N ENI ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 AD=0.145 AS=0.145 PD=1.58 PS=1.58

* IBIAS input diode
XSWI IBIAS ENI VBN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* 2.5 uA/um at L 2, the density every VBN mirror repeats
XNB VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XPDN VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* VBP, 10 uA
XNP VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XPP VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XPUP VBP ENI VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* VBPC, 5 uA
* A replica of the regular-VT output cascode at 17 (ff_cold) to 34 (ss_hot)
* times its standing current density, below a drop of 72 to 91 mV in XRC.
* The density step adds a VSG difference that grows with temperature, so the
* mirror output device holds 0.19 V of VSD at rest at -40 C, enough for the
* top of the ff_cold swing, and 0.27 V at 125 C, where the mirror gain sets
* full scale.
XNC VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XRC VDD NC VSS sky130_fd_pr__res_high_po_0p35 l=17 mult=1
XPC VBPC VBPC NC VDD sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 AD=2.9 AS=2.9 PD=20.58 PS=20.58
XPUC VBPC ENI VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* VOCM divider, 0.47 VDD
XPH VH ENB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XRT VH VOCM VSS sky130_fd_pr__res_high_po_0p35 l=212 mult=1
XRB VOCM VSS VSS sky130_fd_pr__res_high_po_0p35 l=188 mult=1

* wire loads (estimate)
CwVBN VBN VSS 40f
CwVBP VBP VSS 40f
CwVBPC VBPC VSS 40f
CwVOCM VOCM VSS 20f
.ends whamult_bias
