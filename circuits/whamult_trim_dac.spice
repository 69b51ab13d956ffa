* ---------------------------------------------------------------------------
* whamult_trim_dac.spice  6-bit current-steering trim DAC
* ---------------------------------------------------------------------------

.subckt whamult_trim_dac VDD VSS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN VBPT

* ---------------------------------------------------------------- reference
* 3/80 of the replica, then 3/8 of that: 0.2 uA at tt, 25 nA per DAC unit
XPKD KN VBPT VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=2 nf=1 AD=0.87 AS=0.87 PD=6.58 PS=6.58
XNKD KN KN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XNKM VBPD KN VSS VSS sky130_fd_pr__nfet_01v8 W=0.75 L=4 nf=1 AD=0.2175 AS=0.2175 PD=2.08 PS=2.08
* eight units, matching the DAC's unit source
XPD1 VBPD VBPD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XPD2 VBPD VBPD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XPD3 VBPD VBPD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XPD4 VBPD VBPD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XPD5 VBPD VBPD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XPD6 VBPD VBPD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XPD7 VBPD VBPD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XPD8 VBPD VBPD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* ---------------------------------------------------------------- bit drivers
* The first inverter drives the OUTP switch, and a high TRIM bit steers its current to OUTP.
* Each NMOS is minimum for one switch gate, each PMOS twice as wide to trip near mid-rail.
* bit 5
XDN5A    gate_p5   TRIM5     VSS       VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 nf=1 AD=0.1218 AS=0.1218 PD=1.42  PS=1.42
XDP5A    gate_p5   TRIM5     VDD       VDD  sky130_fd_pr__pfet_01v8  W=0.84 L=0.15 nf=1 AD=0.2436 AS=0.2436 PD=2.26  PS=2.26
XDN5B    gate_n5   gate_p5   VSS       VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 nf=1 AD=0.1218 AS=0.1218 PD=1.42  PS=1.42
XDP5B    gate_n5   gate_p5   VDD       VDD  sky130_fd_pr__pfet_01v8  W=0.84 L=0.15 nf=1 AD=0.2436 AS=0.2436 PD=2.26  PS=2.26

* bit 4
XDN4A    gate_p4   TRIM4     VSS       VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 nf=1 AD=0.1218 AS=0.1218 PD=1.42  PS=1.42
XDP4A    gate_p4   TRIM4     VDD       VDD  sky130_fd_pr__pfet_01v8  W=0.84 L=0.15 nf=1 AD=0.2436 AS=0.2436 PD=2.26  PS=2.26
XDN4B    gate_n4   gate_p4   VSS       VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 nf=1 AD=0.1218 AS=0.1218 PD=1.42  PS=1.42
XDP4B    gate_n4   gate_p4   VDD       VDD  sky130_fd_pr__pfet_01v8  W=0.84 L=0.15 nf=1 AD=0.2436 AS=0.2436 PD=2.26  PS=2.26

* bit 3
XDN3A    gate_p3   TRIM3     VSS       VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 nf=1 AD=0.1218 AS=0.1218 PD=1.42  PS=1.42
XDP3A    gate_p3   TRIM3     VDD       VDD  sky130_fd_pr__pfet_01v8  W=0.84 L=0.15 nf=1 AD=0.2436 AS=0.2436 PD=2.26  PS=2.26
XDN3B    gate_n3   gate_p3   VSS       VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 nf=1 AD=0.1218 AS=0.1218 PD=1.42  PS=1.42
XDP3B    gate_n3   gate_p3   VDD       VDD  sky130_fd_pr__pfet_01v8  W=0.84 L=0.15 nf=1 AD=0.2436 AS=0.2436 PD=2.26  PS=2.26

* bit 2
XDN2A    gate_p2   TRIM2     VSS       VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 nf=1 AD=0.1218 AS=0.1218 PD=1.42  PS=1.42
XDP2A    gate_p2   TRIM2     VDD       VDD  sky130_fd_pr__pfet_01v8  W=0.84 L=0.15 nf=1 AD=0.2436 AS=0.2436 PD=2.26  PS=2.26
XDN2B    gate_n2   gate_p2   VSS       VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 nf=1 AD=0.1218 AS=0.1218 PD=1.42  PS=1.42
XDP2B    gate_n2   gate_p2   VDD       VDD  sky130_fd_pr__pfet_01v8  W=0.84 L=0.15 nf=1 AD=0.2436 AS=0.2436 PD=2.26  PS=2.26

* bit 1
XDN1A    gate_p1   TRIM1     VSS       VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 nf=1 AD=0.1218 AS=0.1218 PD=1.42  PS=1.42
XDP1A    gate_p1   TRIM1     VDD       VDD  sky130_fd_pr__pfet_01v8  W=0.84 L=0.15 nf=1 AD=0.2436 AS=0.2436 PD=2.26  PS=2.26
XDN1B    gate_n1   gate_p1   VSS       VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 nf=1 AD=0.1218 AS=0.1218 PD=1.42  PS=1.42
XDP1B    gate_n1   gate_p1   VDD       VDD  sky130_fd_pr__pfet_01v8  W=0.84 L=0.15 nf=1 AD=0.2436 AS=0.2436 PD=2.26  PS=2.26

* bit 0
XDN0A    gate_p0   TRIM0     VSS       VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 nf=1 AD=0.1218 AS=0.1218 PD=1.42  PS=1.42
XDP0A    gate_p0   TRIM0     VDD       VDD  sky130_fd_pr__pfet_01v8  W=0.84 L=0.15 nf=1 AD=0.2436 AS=0.2436 PD=2.26  PS=2.26
XDN0B    gate_n0   gate_p0   VSS       VSS  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 nf=1 AD=0.1218 AS=0.1218 PD=1.42  PS=1.42
XDP0B    gate_n0   gate_p0   VDD       VDD  sky130_fd_pr__pfet_01v8  W=0.84 L=0.15 nf=1 AD=0.2436 AS=0.2436 PD=2.26  PS=2.26

* ---------------------------------------------------------------- steering switches
* Minimum length keeps the drop at 32 units to a few mV. An on switch either sits in triode or
* saturates as a cascode, and the units keep about 0.2 V at OUTP = 1.5 V on a 1.7 V supply.
XSP5     OUTP      gate_p5   common5   VDD  sky130_fd_pr__pfet_01v8  W=1    L=0.15 nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XSN5     OUTN      gate_n5   common5   VDD  sky130_fd_pr__pfet_01v8  W=1    L=0.15 nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XSP4     OUTP      gate_p4   common4   VDD  sky130_fd_pr__pfet_01v8  W=1    L=0.15 nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XSN4     OUTN      gate_n4   common4   VDD  sky130_fd_pr__pfet_01v8  W=1    L=0.15 nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XSP3     OUTP      gate_p3   common3   VDD  sky130_fd_pr__pfet_01v8  W=1    L=0.15 nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XSN3     OUTN      gate_n3   common3   VDD  sky130_fd_pr__pfet_01v8  W=1    L=0.15 nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XSP2     OUTP      gate_p2   common2   VDD  sky130_fd_pr__pfet_01v8  W=1    L=0.15 nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XSN2     OUTN      gate_n2   common2   VDD  sky130_fd_pr__pfet_01v8  W=1    L=0.15 nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XSP1     OUTP      gate_p1   common1   VDD  sky130_fd_pr__pfet_01v8  W=1    L=0.15 nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XSN1     OUTN      gate_n1   common1   VDD  sky130_fd_pr__pfet_01v8  W=1    L=0.15 nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XSP0     OUTP      gate_p0   common0   VDD  sky130_fd_pr__pfet_01v8  W=1    L=0.15 nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XSN0     OUTN      gate_n0   common0   VDD  sky130_fd_pr__pfet_01v8  W=1    L=0.15 nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58

* ---------------------------------------------------------------- unit current sources
* Each unit copies one device of the VBPD diode (W/L 1/8) and carries an eighth of its current.
* Units are separate instances because copies made with m= share one mismatch draw.
* bit 5, 32 units
XU5_01   common5   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU5_02   common5   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU5_03   common5   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU5_04   common5   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU5_05   common5   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU5_06   common5   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU5_07   common5   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU5_08   common5   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU5_09   common5   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU5_10   common5   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU5_11   common5   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU5_12   common5   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU5_13   common5   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU5_14   common5   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU5_15   common5   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU5_16   common5   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU5_17   common5   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU5_18   common5   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU5_19   common5   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU5_20   common5   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU5_21   common5   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU5_22   common5   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU5_23   common5   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU5_24   common5   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU5_25   common5   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU5_26   common5   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU5_27   common5   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU5_28   common5   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU5_29   common5   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU5_30   common5   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU5_31   common5   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU5_32   common5   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58

* bit 4, 16 units
XU4_01   common4   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU4_02   common4   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU4_03   common4   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU4_04   common4   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU4_05   common4   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU4_06   common4   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU4_07   common4   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU4_08   common4   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU4_09   common4   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU4_10   common4   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU4_11   common4   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU4_12   common4   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU4_13   common4   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU4_14   common4   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU4_15   common4   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU4_16   common4   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58

* bit 3, 8 units
XU3_01   common3   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU3_02   common3   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU3_03   common3   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU3_04   common3   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU3_05   common3   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU3_06   common3   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU3_07   common3   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU3_08   common3   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58

* bit 2, 4 units
XU2_01   common2   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU2_02   common2   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU2_03   common2   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU2_04   common2   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58

* bit 1, 2 units
XU1_01   common1   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58
XU1_02   common1   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58

* bit 0, 1 unit
XU0_01   common0   VBPD      VDD       VDD  sky130_fd_pr__pfet_01v8  W=1    L=8    nf=1 AD=0.29   AS=0.29   PD=2.58  PS=2.58

* ---------------------------------------------------------------- wire loads (estimate)
CwOUTP     OUTP     VSS 5f
CwOUTN     OUTN     VSS 5f
CwVBPD     VBPD     VSS 40f
Cwcommon5  common5  VSS 6f
Cwcommon4  common4  VSS 3f
Cwcommon3  common3  VSS 2f
Cwcommon2  common2  VSS 1f
Cwcommon1  common1  VSS 1f
Cwcommon0  common0  VSS 1f

.ends whamult_trim_dac
