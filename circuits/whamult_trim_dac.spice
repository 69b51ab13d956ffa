* ---------------------------------------------------------------------------
* whamult_trim_dac.spice  segmented 6-bit trim DAC and its reference
* ---------------------------------------------------------------------------

.subckt whamult_trim_dac VDD VSS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL EN SGN SGP
+ VBPT VBP

* ---------------------------------------------------------------- reference
* The unit is a fixed fraction of IBIAS, copied from the bias block's VBP
* diode (pfet_01v8, W/L 8/2):
*
*   I_unit = IBIAS * (4/8) * (1/15) / 8 = IBIAS / 240
*
* The units steer into the gates of the load's output sinks, SGN and SGP,
* whose gate resistors turn them into a gate voltage. A step is therefore a
* threshold shift of the sinks, and it moves the output as the sinks', mirrors'
* and cascodes' own threshold mismatch does, at every temperature. IBIAS
* times the kit's poly holds that voltage within 9 % from -40 to 125 C.

* copy of half the VBP diode
* The leak starts the stack. EN low opens the stack at its top, so it draws
* leakage only, and the leak then holds the cascode gate at VSS, which leaves
* the cascode on for the next start.
XPRI     ncopy       VBP         VDD         VDD  sky130_fd_pr__pfet_01v8       W=4     L=2    nf=1  AD=1.16    AS=1.16    PD=8.58   PS=8.58   $ IBIAS / 2
XPRK     nref        vcas        ncopy       VDD  sky130_fd_pr__pfet_01v8_lvt   W=40    L=2    nf=4  AD=5.8     AS=8.7     PD=41.16  PS=61.74
XPSE     nsupply     enb         VDD         VDD  sky130_fd_pr__pfet_01v8       W=2     L=0.15 nf=1  AD=0.58    AS=0.58    PD=4.58   PS=4.58   $ about 10 mV at the stack current
XPSA     nstack      nstack      nsupply     VDD  sky130_fd_pr__pfet_01v8_lvt   W=40    L=2    nf=4  AD=5.8     AS=8.7     PD=41.16  PS=61.74
XPSB     vcas        vcas        nstack      VDD  sky130_fd_pr__pfet_01v8_lvt   W=40    L=2    nf=4  AD=5.8     AS=8.7     PD=41.16  PS=61.74
XNS      vcas        nref        VSS         VSS  sky130_fd_pr__nfet_01v8_lvt   W=8     L=2    nf=1  AD=2.32    AS=2.32    PD=16.58  PS=16.58
XRL      vcas        VSS         VSS  sky130_fd_pr__res_high_po_0p35 l=1000 mult=1

* NMOS divider, 15 diode instances and one copy of the same device
* The kit shifts the threshold with the total width of an instance, so the
* ratio is set by instance count and never by nf.
XNRD01   nref        nref        VSS         VSS  sky130_fd_pr__nfet_01v8_lvt   W=2     L=8    nf=1  AD=0.58    AS=0.58    PD=4.58   PS=4.58
XNRD02   nref        nref        VSS         VSS  sky130_fd_pr__nfet_01v8_lvt   W=2     L=8    nf=1  AD=0.58    AS=0.58    PD=4.58   PS=4.58
XNRD03   nref        nref        VSS         VSS  sky130_fd_pr__nfet_01v8_lvt   W=2     L=8    nf=1  AD=0.58    AS=0.58    PD=4.58   PS=4.58
XNRD04   nref        nref        VSS         VSS  sky130_fd_pr__nfet_01v8_lvt   W=2     L=8    nf=1  AD=0.58    AS=0.58    PD=4.58   PS=4.58
XNRD05   nref        nref        VSS         VSS  sky130_fd_pr__nfet_01v8_lvt   W=2     L=8    nf=1  AD=0.58    AS=0.58    PD=4.58   PS=4.58
XNRD06   nref        nref        VSS         VSS  sky130_fd_pr__nfet_01v8_lvt   W=2     L=8    nf=1  AD=0.58    AS=0.58    PD=4.58   PS=4.58
XNRD07   nref        nref        VSS         VSS  sky130_fd_pr__nfet_01v8_lvt   W=2     L=8    nf=1  AD=0.58    AS=0.58    PD=4.58   PS=4.58
XNRD08   nref        nref        VSS         VSS  sky130_fd_pr__nfet_01v8_lvt   W=2     L=8    nf=1  AD=0.58    AS=0.58    PD=4.58   PS=4.58
XNRD09   nref        nref        VSS         VSS  sky130_fd_pr__nfet_01v8_lvt   W=2     L=8    nf=1  AD=0.58    AS=0.58    PD=4.58   PS=4.58
XNRD10   nref        nref        VSS         VSS  sky130_fd_pr__nfet_01v8_lvt   W=2     L=8    nf=1  AD=0.58    AS=0.58    PD=4.58   PS=4.58
XNRD11   nref        nref        VSS         VSS  sky130_fd_pr__nfet_01v8_lvt   W=2     L=8    nf=1  AD=0.58    AS=0.58    PD=4.58   PS=4.58
XNRD12   nref        nref        VSS         VSS  sky130_fd_pr__nfet_01v8_lvt   W=2     L=8    nf=1  AD=0.58    AS=0.58    PD=4.58   PS=4.58
XNRD13   nref        nref        VSS         VSS  sky130_fd_pr__nfet_01v8_lvt   W=2     L=8    nf=1  AD=0.58    AS=0.58    PD=4.58   PS=4.58
XNRD14   nref        nref        VSS         VSS  sky130_fd_pr__nfet_01v8_lvt   W=2     L=8    nf=1  AD=0.58    AS=0.58    PD=4.58   PS=4.58
XNRD15   nref        nref        VSS         VSS  sky130_fd_pr__nfet_01v8_lvt   W=2     L=8    nf=1  AD=0.58    AS=0.58    PD=4.58   PS=4.58
XNRM     dbank       nref        VSS         VSS  sky130_fd_pr__nfet_01v8_lvt   W=2     L=8    nf=1  AD=0.58    AS=0.58    PD=4.58   PS=4.58

* common-current return, four copies at each gate
* Each copy carries eight units, so half of the DAC's 64.5 units leaves each
* sink gate to VSS and only the steered difference flows in the gate
* resistors. The load's common-mode loop then keeps its operating point.
XNRP1    SGP         nref        VSS         VSS  sky130_fd_pr__nfet_01v8_lvt   W=2     L=8    nf=1  AD=0.58    AS=0.58    PD=4.58   PS=4.58
XNRP2    SGP         nref        VSS         VSS  sky130_fd_pr__nfet_01v8_lvt   W=2     L=8    nf=1  AD=0.58    AS=0.58    PD=4.58   PS=4.58
XNRP3    SGP         nref        VSS         VSS  sky130_fd_pr__nfet_01v8_lvt   W=2     L=8    nf=1  AD=0.58    AS=0.58    PD=4.58   PS=4.58
XNRP4    SGP         nref        VSS         VSS  sky130_fd_pr__nfet_01v8_lvt   W=2     L=8    nf=1  AD=0.58    AS=0.58    PD=4.58   PS=4.58
XNRN1    SGN         nref        VSS         VSS  sky130_fd_pr__nfet_01v8_lvt   W=2     L=8    nf=1  AD=0.58    AS=0.58    PD=4.58   PS=4.58
XNRN2    SGN         nref        VSS         VSS  sky130_fd_pr__nfet_01v8_lvt   W=2     L=8    nf=1  AD=0.58    AS=0.58    PD=4.58   PS=4.58
XNRN3    SGN         nref        VSS         VSS  sky130_fd_pr__nfet_01v8_lvt   W=2     L=8    nf=1  AD=0.58    AS=0.58    PD=4.58   PS=4.58
XNRN4    SGN         nref        VSS         VSS  sky130_fd_pr__nfet_01v8_lvt   W=2     L=8    nf=1  AD=0.58    AS=0.58    PD=4.58   PS=4.58

* VBPD reference, 8 units
XPD1A    pd1_1       VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XPD1B    pd1_2       VBPD        pd1_1       VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XPD1C    dbank       VBPD        pd1_2       VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XPD2A    pd2_1       VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XPD2B    pd2_2       VBPD        pd2_1       VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XPD2C    dbank       VBPD        pd2_2       VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XPD3A    pd3_1       VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XPD3B    pd3_2       VBPD        pd3_1       VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XPD3C    dbank       VBPD        pd3_2       VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XPD4A    pd4_1       VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XPD4B    pd4_2       VBPD        pd4_1       VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XPD4C    dbank       VBPD        pd4_2       VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XPD5A    pd5_1       VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XPD5B    pd5_2       VBPD        pd5_1       VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XPD5C    dbank       VBPD        pd5_2       VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XPD6A    pd6_1       VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XPD6B    pd6_2       VBPD        pd6_1       VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XPD6C    dbank       VBPD        pd6_2       VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XPD7A    pd7_1       VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XPD7B    pd7_2       VBPD        pd7_1       VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XPD7C    dbank       VBPD        pd7_2       VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XPD8A    pd8_1       VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XPD8B    pd8_2       VBPD        pd8_1       VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XPD8C    dbank       VBPD        pd8_2       VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58

* VBPD driver
* The unit gates load VBPD with about 45 pF, which the reference units alone
* would take tens of microseconds to charge. An NMOS follower drives VBPD from
* the reference drain, and the capacitors at dbank set the loop's dominant
* pole. Its sink slews VBPD down from the supply at start-up, when the units
* are off.
* With EN low dbank rests 0.2 to 0.45 V above its operating level, and XNRM
* alone would take about 5 us to pull it down. Most of the dbank capacitance
* therefore goes to VBPT, which falls by 0.24 to 0.74 V as the bias starts
* and carries dbank down with it. A supply ramp gives the same start through
* the VDD and VSS parts. The kick draws no current.
XNF      VDD         dbank       VBPD        VSS  sky130_fd_pr__nfet_01v8_lvt   W=40    L=0.5  nf=4  AD=5.8     AS=8.7     PD=41.16  PS=61.74  $ pole at VBPD above the loop's unity gain
XNB      VBPD        nref        VSS         VSS  sky130_fd_pr__nfet_01v8_lvt   W=52    L=1    nf=4  AD=7.54    AS=10.05   PD=53.0   PS=70.7   $ about 42 uA, slews VBPD at start-up
XCDK     VBPT        dbank       sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1   $ 0.74 of the dbank capacitance, the kick
XCDP     VDD         dbank       sky130_fd_pr__cap_mim_m3_1 w=15 l=15 mult=1
XCDN     dbank       VSS         sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=1

* ---------------------------------------------------------------- enable inverter
XENN     enb         EN          VSS         VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15 nf=1  AD=0.1218  AS=0.1218  PD=1.42   PS=1.42
XENP     enb         EN          VDD         VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15 nf=1  AD=0.2436  AS=0.2436  PD=2.26   PS=2.26

* ---------------------------------------------------------------- segment decoder
* Bits 5 and 4 become three 16-unit segments: t1 = b5 | b4, t2 = b5, t3 = b5 & b4.
* The first gate of each path gives the SGN switch gate, low when the segment is on.
* Series devices are twice as wide as a single inverter's.
XDN1A    gate_p_s1   TRIM5       VSS         VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15 nf=1  AD=0.1218  AS=0.1218  PD=1.42   PS=1.42
XDN1B    gate_p_s1   TRIM4       VSS         VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15 nf=1  AD=0.1218  AS=0.1218  PD=1.42   PS=1.42
XDP1A    nor_s1      TRIM5       VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.68  L=0.15 nf=1  AD=0.4872  AS=0.4872  PD=3.94   PS=3.94
XDP1B    gate_p_s1   TRIM4       nor_s1      VDD  sky130_fd_pr__pfet_01v8       W=1.68  L=0.15 nf=1  AD=0.4872  AS=0.4872  PD=3.94   PS=3.94
XDN1C    gate_n_s1   gate_p_s1   VSS         VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15 nf=1  AD=0.1218  AS=0.1218  PD=1.42   PS=1.42
XDP1C    gate_n_s1   gate_p_s1   VDD         VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15 nf=1  AD=0.2436  AS=0.2436  PD=2.26   PS=2.26

XDN2A    gate_p_s2   TRIM5       VSS         VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15 nf=1  AD=0.1218  AS=0.1218  PD=1.42   PS=1.42
XDP2A    gate_p_s2   TRIM5       VDD         VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15 nf=1  AD=0.2436  AS=0.2436  PD=2.26   PS=2.26
XDN2C    gate_n_s2   gate_p_s2   VSS         VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15 nf=1  AD=0.1218  AS=0.1218  PD=1.42   PS=1.42
XDP2C    gate_n_s2   gate_p_s2   VDD         VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15 nf=1  AD=0.2436  AS=0.2436  PD=2.26   PS=2.26

XDN3A    nand_s3     TRIM5       VSS         VSS  sky130_fd_pr__nfet_01v8       W=0.84  L=0.15 nf=1  AD=0.2436  AS=0.2436  PD=2.26   PS=2.26
XDN3B    gate_p_s3   TRIM4       nand_s3     VSS  sky130_fd_pr__nfet_01v8       W=0.84  L=0.15 nf=1  AD=0.2436  AS=0.2436  PD=2.26   PS=2.26
XDP3A    gate_p_s3   TRIM5       VDD         VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15 nf=1  AD=0.2436  AS=0.2436  PD=2.26   PS=2.26
XDP3B    gate_p_s3   TRIM4       VDD         VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15 nf=1  AD=0.2436  AS=0.2436  PD=2.26   PS=2.26
XDN3C    gate_n_s3   gate_p_s3   VSS         VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15 nf=1  AD=0.1218  AS=0.1218  PD=1.42   PS=1.42
XDP3C    gate_n_s3   gate_p_s3   VDD         VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15 nf=1  AD=0.2436  AS=0.2436  PD=2.26   PS=2.26

* ---------------------------------------------------------------- bit drivers
* A high TRIM bit steers its units to SGN, which raises OUTP. Each NMOS is
* minimum for one switch gate, each PMOS twice as wide to trip near mid-rail.
* bit 3
XDB3NA   gate_p3     TRIM3       VSS         VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15 nf=1  AD=0.1218  AS=0.1218  PD=1.42   PS=1.42
XDB3PA   gate_p3     TRIM3       VDD         VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15 nf=1  AD=0.2436  AS=0.2436  PD=2.26   PS=2.26
XDB3NB   gate_n3     gate_p3     VSS         VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15 nf=1  AD=0.1218  AS=0.1218  PD=1.42   PS=1.42
XDB3PB   gate_n3     gate_p3     VDD         VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15 nf=1  AD=0.2436  AS=0.2436  PD=2.26   PS=2.26

* bit 2
XDB2NA   gate_p2     TRIM2       VSS         VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15 nf=1  AD=0.1218  AS=0.1218  PD=1.42   PS=1.42
XDB2PA   gate_p2     TRIM2       VDD         VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15 nf=1  AD=0.2436  AS=0.2436  PD=2.26   PS=2.26
XDB2NB   gate_n2     gate_p2     VSS         VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15 nf=1  AD=0.1218  AS=0.1218  PD=1.42   PS=1.42
XDB2PB   gate_n2     gate_p2     VDD         VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15 nf=1  AD=0.2436  AS=0.2436  PD=2.26   PS=2.26

* bit 1
XDB1NA   gate_p1     TRIM1       VSS         VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15 nf=1  AD=0.1218  AS=0.1218  PD=1.42   PS=1.42
XDB1PA   gate_p1     TRIM1       VDD         VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15 nf=1  AD=0.2436  AS=0.2436  PD=2.26   PS=2.26
XDB1NB   gate_n1     gate_p1     VSS         VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15 nf=1  AD=0.1218  AS=0.1218  PD=1.42   PS=1.42
XDB1PB   gate_n1     gate_p1     VDD         VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15 nf=1  AD=0.2436  AS=0.2436  PD=2.26   PS=2.26

* bit 0
XDB0NA   gate_p0     TRIM0       VSS         VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15 nf=1  AD=0.1218  AS=0.1218  PD=1.42   PS=1.42
XDB0PA   gate_p0     TRIM0       VDD         VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15 nf=1  AD=0.2436  AS=0.2436  PD=2.26   PS=2.26
XDB0NB   gate_n0     gate_p0     VSS         VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15 nf=1  AD=0.1218  AS=0.1218  PD=1.42   PS=1.42
XDB0PB   gate_n0     gate_p0     VDD         VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15 nf=1  AD=0.2436  AS=0.2436  PD=2.26   PS=2.26

* ---------------------------------------------------------------- half-unit driver
* The half unit sinks into SGP while CAL is high and moves to SGN when CAL
* falls, which centres the search's end point on zero.
XDHNA    cal_n       CAL         VSS         VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15 nf=1  AD=0.1218  AS=0.1218  PD=1.42   PS=1.42
XDHPA    cal_n       CAL         VDD         VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15 nf=1  AD=0.2436  AS=0.2436  PD=2.26   PS=2.26
XDHNB    cal_p       cal_n       VSS         VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15 nf=1  AD=0.1218  AS=0.1218  PD=1.42   PS=1.42
XDHPB    cal_p       cal_n       VDD         VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15 nf=1  AD=0.2436  AS=0.2436  PD=2.26   PS=2.26

* ---------------------------------------------------------------- steering switches
* Minimum length keeps the drop at 16 units to a few mV.
XSPS1    SGN         gate_p_s1   seg1        VDD  sky130_fd_pr__pfet_01v8       W=1     L=0.15 nf=1  AD=0.29    AS=0.29    PD=2.58   PS=2.58
XSNS1    SGP         gate_n_s1   seg1        VDD  sky130_fd_pr__pfet_01v8       W=1     L=0.15 nf=1  AD=0.29    AS=0.29    PD=2.58   PS=2.58
XSPS2    SGN         gate_p_s2   seg2        VDD  sky130_fd_pr__pfet_01v8       W=1     L=0.15 nf=1  AD=0.29    AS=0.29    PD=2.58   PS=2.58
XSNS2    SGP         gate_n_s2   seg2        VDD  sky130_fd_pr__pfet_01v8       W=1     L=0.15 nf=1  AD=0.29    AS=0.29    PD=2.58   PS=2.58
XSPS3    SGN         gate_p_s3   seg3        VDD  sky130_fd_pr__pfet_01v8       W=1     L=0.15 nf=1  AD=0.29    AS=0.29    PD=2.58   PS=2.58
XSNS3    SGP         gate_n_s3   seg3        VDD  sky130_fd_pr__pfet_01v8       W=1     L=0.15 nf=1  AD=0.29    AS=0.29    PD=2.58   PS=2.58
XSPB3    SGN         gate_p3     common3     VDD  sky130_fd_pr__pfet_01v8       W=1     L=0.15 nf=1  AD=0.29    AS=0.29    PD=2.58   PS=2.58
XSNB3    SGP         gate_n3     common3     VDD  sky130_fd_pr__pfet_01v8       W=1     L=0.15 nf=1  AD=0.29    AS=0.29    PD=2.58   PS=2.58
XSPB2    SGN         gate_p2     common2     VDD  sky130_fd_pr__pfet_01v8       W=1     L=0.15 nf=1  AD=0.29    AS=0.29    PD=2.58   PS=2.58
XSNB2    SGP         gate_n2     common2     VDD  sky130_fd_pr__pfet_01v8       W=1     L=0.15 nf=1  AD=0.29    AS=0.29    PD=2.58   PS=2.58
XSPB1    SGN         gate_p1     common1     VDD  sky130_fd_pr__pfet_01v8       W=1     L=0.15 nf=1  AD=0.29    AS=0.29    PD=2.58   PS=2.58
XSNB1    SGP         gate_n1     common1     VDD  sky130_fd_pr__pfet_01v8       W=1     L=0.15 nf=1  AD=0.29    AS=0.29    PD=2.58   PS=2.58
XSPB0    SGN         gate_p0     common0     VDD  sky130_fd_pr__pfet_01v8       W=1     L=0.15 nf=1  AD=0.29    AS=0.29    PD=2.58   PS=2.58
XSNB0    SGP         gate_n0     common0     VDD  sky130_fd_pr__pfet_01v8       W=1     L=0.15 nf=1  AD=0.29    AS=0.29    PD=2.58   PS=2.58
XSPH     SGN         cal_p       common_half VDD  sky130_fd_pr__pfet_01v8       W=1     L=0.15 nf=1  AD=0.29    AS=0.29    PD=2.58   PS=2.58
XSNH     SGP         cal_n       common_half VDD  sky130_fd_pr__pfet_01v8       W=1     L=0.15 nf=1  AD=0.29    AS=0.29    PD=2.58   PS=2.58

* ---------------------------------------------------------------- unit current sources
* A unit is a stack of 3 pfet_01v8 W/L 1.5/20, one device of 1.5/60. The long
* channel sets about 0.2 V of overdrive, which gives about 0.6 % current sigma
* and still leaves the stack saturated with 0.25 V across it. Units are separate
* instances because copies made with m= share one mismatch draw.
* segment 1, 16 units
XUS1_01A us1_01_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_01B us1_01_2    VBPD        us1_01_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_01C seg1        VBPD        us1_01_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_02A us1_02_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_02B us1_02_2    VBPD        us1_02_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_02C seg1        VBPD        us1_02_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_03A us1_03_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_03B us1_03_2    VBPD        us1_03_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_03C seg1        VBPD        us1_03_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_04A us1_04_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_04B us1_04_2    VBPD        us1_04_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_04C seg1        VBPD        us1_04_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_05A us1_05_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_05B us1_05_2    VBPD        us1_05_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_05C seg1        VBPD        us1_05_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_06A us1_06_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_06B us1_06_2    VBPD        us1_06_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_06C seg1        VBPD        us1_06_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_07A us1_07_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_07B us1_07_2    VBPD        us1_07_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_07C seg1        VBPD        us1_07_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_08A us1_08_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_08B us1_08_2    VBPD        us1_08_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_08C seg1        VBPD        us1_08_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_09A us1_09_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_09B us1_09_2    VBPD        us1_09_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_09C seg1        VBPD        us1_09_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_10A us1_10_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_10B us1_10_2    VBPD        us1_10_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_10C seg1        VBPD        us1_10_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_11A us1_11_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_11B us1_11_2    VBPD        us1_11_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_11C seg1        VBPD        us1_11_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_12A us1_12_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_12B us1_12_2    VBPD        us1_12_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_12C seg1        VBPD        us1_12_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_13A us1_13_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_13B us1_13_2    VBPD        us1_13_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_13C seg1        VBPD        us1_13_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_14A us1_14_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_14B us1_14_2    VBPD        us1_14_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_14C seg1        VBPD        us1_14_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_15A us1_15_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_15B us1_15_2    VBPD        us1_15_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_15C seg1        VBPD        us1_15_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_16A us1_16_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_16B us1_16_2    VBPD        us1_16_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS1_16C seg1        VBPD        us1_16_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58

* segment 2, 16 units
XUS2_01A us2_01_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_01B us2_01_2    VBPD        us2_01_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_01C seg2        VBPD        us2_01_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_02A us2_02_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_02B us2_02_2    VBPD        us2_02_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_02C seg2        VBPD        us2_02_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_03A us2_03_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_03B us2_03_2    VBPD        us2_03_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_03C seg2        VBPD        us2_03_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_04A us2_04_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_04B us2_04_2    VBPD        us2_04_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_04C seg2        VBPD        us2_04_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_05A us2_05_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_05B us2_05_2    VBPD        us2_05_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_05C seg2        VBPD        us2_05_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_06A us2_06_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_06B us2_06_2    VBPD        us2_06_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_06C seg2        VBPD        us2_06_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_07A us2_07_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_07B us2_07_2    VBPD        us2_07_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_07C seg2        VBPD        us2_07_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_08A us2_08_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_08B us2_08_2    VBPD        us2_08_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_08C seg2        VBPD        us2_08_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_09A us2_09_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_09B us2_09_2    VBPD        us2_09_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_09C seg2        VBPD        us2_09_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_10A us2_10_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_10B us2_10_2    VBPD        us2_10_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_10C seg2        VBPD        us2_10_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_11A us2_11_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_11B us2_11_2    VBPD        us2_11_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_11C seg2        VBPD        us2_11_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_12A us2_12_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_12B us2_12_2    VBPD        us2_12_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_12C seg2        VBPD        us2_12_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_13A us2_13_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_13B us2_13_2    VBPD        us2_13_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_13C seg2        VBPD        us2_13_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_14A us2_14_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_14B us2_14_2    VBPD        us2_14_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_14C seg2        VBPD        us2_14_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_15A us2_15_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_15B us2_15_2    VBPD        us2_15_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_15C seg2        VBPD        us2_15_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_16A us2_16_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_16B us2_16_2    VBPD        us2_16_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS2_16C seg2        VBPD        us2_16_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58

* segment 3, 16 units
XUS3_01A us3_01_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_01B us3_01_2    VBPD        us3_01_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_01C seg3        VBPD        us3_01_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_02A us3_02_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_02B us3_02_2    VBPD        us3_02_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_02C seg3        VBPD        us3_02_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_03A us3_03_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_03B us3_03_2    VBPD        us3_03_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_03C seg3        VBPD        us3_03_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_04A us3_04_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_04B us3_04_2    VBPD        us3_04_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_04C seg3        VBPD        us3_04_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_05A us3_05_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_05B us3_05_2    VBPD        us3_05_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_05C seg3        VBPD        us3_05_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_06A us3_06_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_06B us3_06_2    VBPD        us3_06_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_06C seg3        VBPD        us3_06_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_07A us3_07_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_07B us3_07_2    VBPD        us3_07_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_07C seg3        VBPD        us3_07_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_08A us3_08_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_08B us3_08_2    VBPD        us3_08_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_08C seg3        VBPD        us3_08_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_09A us3_09_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_09B us3_09_2    VBPD        us3_09_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_09C seg3        VBPD        us3_09_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_10A us3_10_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_10B us3_10_2    VBPD        us3_10_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_10C seg3        VBPD        us3_10_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_11A us3_11_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_11B us3_11_2    VBPD        us3_11_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_11C seg3        VBPD        us3_11_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_12A us3_12_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_12B us3_12_2    VBPD        us3_12_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_12C seg3        VBPD        us3_12_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_13A us3_13_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_13B us3_13_2    VBPD        us3_13_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_13C seg3        VBPD        us3_13_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_14A us3_14_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_14B us3_14_2    VBPD        us3_14_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_14C seg3        VBPD        us3_14_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_15A us3_15_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_15B us3_15_2    VBPD        us3_15_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_15C seg3        VBPD        us3_15_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_16A us3_16_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_16B us3_16_2    VBPD        us3_16_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUS3_16C seg3        VBPD        us3_16_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58

* bit 3, 8 units
XUB3_01A ub3_01_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUB3_01B ub3_01_2    VBPD        ub3_01_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUB3_01C common3     VBPD        ub3_01_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUB3_02A ub3_02_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUB3_02B ub3_02_2    VBPD        ub3_02_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUB3_02C common3     VBPD        ub3_02_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUB3_03A ub3_03_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUB3_03B ub3_03_2    VBPD        ub3_03_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUB3_03C common3     VBPD        ub3_03_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUB3_04A ub3_04_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUB3_04B ub3_04_2    VBPD        ub3_04_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUB3_04C common3     VBPD        ub3_04_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUB3_05A ub3_05_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUB3_05B ub3_05_2    VBPD        ub3_05_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUB3_05C common3     VBPD        ub3_05_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUB3_06A ub3_06_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUB3_06B ub3_06_2    VBPD        ub3_06_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUB3_06C common3     VBPD        ub3_06_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUB3_07A ub3_07_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUB3_07B ub3_07_2    VBPD        ub3_07_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUB3_07C common3     VBPD        ub3_07_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUB3_08A ub3_08_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUB3_08B ub3_08_2    VBPD        ub3_08_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUB3_08C common3     VBPD        ub3_08_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58

* bit 2, 4 units
XUB2_01A ub2_01_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUB2_01B ub2_01_2    VBPD        ub2_01_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUB2_01C common2     VBPD        ub2_01_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUB2_02A ub2_02_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUB2_02B ub2_02_2    VBPD        ub2_02_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUB2_02C common2     VBPD        ub2_02_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUB2_03A ub2_03_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUB2_03B ub2_03_2    VBPD        ub2_03_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUB2_03C common2     VBPD        ub2_03_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUB2_04A ub2_04_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUB2_04B ub2_04_2    VBPD        ub2_04_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUB2_04C common2     VBPD        ub2_04_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58

* bit 1, 2 units
XUB1_01A ub1_01_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUB1_01B ub1_01_2    VBPD        ub1_01_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUB1_01C common1     VBPD        ub1_01_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUB1_02A ub1_02_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUB1_02B ub1_02_2    VBPD        ub1_02_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUB1_02C common1     VBPD        ub1_02_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58

* bit 0, 1 unit
XUB0_01A ub0_01_1    VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUB0_01B ub0_01_2    VBPD        ub0_01_1    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUB0_01C common0     VBPD        ub0_01_2    VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58

* half unit, a stack twice as long
XUH_01A  uh_01_1     VBPD        VDD         VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUH_01B  uh_01_2     VBPD        uh_01_1     VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUH_01C  uh_01_3     VBPD        uh_01_2     VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUH_01D  uh_01_4     VBPD        uh_01_3     VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUH_01E  uh_01_5     VBPD        uh_01_4     VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58
XUH_01F  common_half VBPD        uh_01_5     VDD  sky130_fd_pr__pfet_01v8       W=1.5   L=20   nf=1  AD=0.435   AS=0.435   PD=3.58   PS=3.58

* ---------------------------------------------------------------- wire loads (estimate)
CwSGN         SGN         VSS 10f
CwSGP         SGP         VSS 10f
CwVBPD        VBPD        VSS 80f
Cwseg1        seg1        VSS 6f
Cwseg2        seg2        VSS 6f
Cwseg3        seg3        VSS 6f
Cwcommon3     common3     VSS 3f
Cwcommon2     common2     VSS 2f
Cwcommon1     common1     VSS 1f
Cwcommon0     common0     VSS 1f
Cwcommon_half common_half VSS 1f

.ends whamult_trim_dac
