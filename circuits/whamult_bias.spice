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
* A replica of the output cascode at its full-swing current density, 0.14 V
* below VDD, so the mirror output device keeps about 0.14 V of VSD as the
* lvt threshold moves from 0.17 V (ff_hot) to 0.6 V (ss_cold).
XNC VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XRC VDD NC VSS sky130_fd_pr__res_high_po_0p35 l=27 mult=1
XPC VBPC VBPC NC VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=0.5 nf=2 AD=1.74 AS=2.61 PD=15.2 PS=22.8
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
