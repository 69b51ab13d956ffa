* ---------------------------------------------------------------------------
* whamult_load.spice  resistive loads, common-mode feedback and sinks
* ---------------------------------------------------------------------------
* The sink gates carry about 1.2 pF, so the CMFB pair is degenerated to keep
* the loop's unity gain below the pole at NG. The tails come from the core's
* K replica (VBPT), so the pair sits balanced at every corner and the
* degeneration costs no common-mode accuracy.

.subckt whamult_load VDD VSS OUTP OUTN VOCM VBPT

* loads and mid-point sense
* 100k sets FS and keeps the 2 pF output pole above 500 kHz
XRLP OUTP VMID VSS sky130_fd_pr__res_high_po_0p69 l=210 mult=1
XRLN OUTN VMID VSS sky130_fd_pr__res_high_po_0p69 l=210 mult=1

* CMFB pair, split tails
* each tail is half the replica diode, a quarter of drain A
XPT1 S1 VBPT VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=4 AD=6.4 AS=6.4 PD=42 PS=42
XPT2 S2 VBPT VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=4 AD=6.4 AS=6.4 PD=42 PS=42
* 30k between the sources cuts the pair's gm about three times
XRDG S1 S2 VSS sky130_fd_pr__res_high_po_0p35 l=29.2 mult=1
* weak inversion, VSG close to VT at 0.8 V input
XP1 D1 VMID S1 VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=4 AD=6.4 AS=6.4 PD=42 PS=42
XP2 NG VOCM S2 VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=4 AD=6.4 AS=6.4 PD=42 PS=42
* dummy diode keeps the two drains at one level
XND1 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2.5 nf=1 AD=2.9 AS=2.9 PD=20.58 PS=20.58
XND2 NG NG VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2.5 nf=1 AD=2.9 AS=2.9 PD=20.58 PS=20.58

* output sinks, 4:1 from NG
* 100 um2 each for matching, VDSAT near 0.1 V for the output swing
XNSP OUTP NG VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=2.5 nf=4 AD=6.4 AS=6.4 PD=42 PS=42
XNSN OUTN NG VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=2.5 nf=4 AD=6.4 AS=6.4 PD=42 PS=42

* wire loads (estimate)
CwVMID VMID VSS 15f
CwNG NG VSS 20f
CwOUTP OUTP VSS 20f
CwOUTN OUTN VSS 20f
.ends whamult_load
