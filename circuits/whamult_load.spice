* ---------------------------------------------------------------------------
* whamult_load.spice  resistive loads, common-mode feedback and sinks
* ---------------------------------------------------------------------------
* The pair is not degenerated. Its tails copy the core's K replica, and a
* degenerated pair left 60 to 90 mV of common-mode error at the ends of the
* swing. The sinks' output conductance follows their standing current, so it
* loads the outputs by 31 % at ff_cold and 9 % at ss_hot. That narrows the
* full-scale spread, and the loads are longer to keep ss_hot above 400 mV.

.subckt whamult_load VDD VSS OUTP OUTN VOCM VBPT SGP SGN

* loads and mid-point sense
* 97k (tt) sets FS above 400 mV at ss_hot, and with the sinks' conductance
* the 2 pF output pole stays above 500 kHz
XRLP OUTP VMID VSS sky130_fd_pr__res_high_po_0p69 l=204 mult=1
XRLN OUTN VMID VSS sky130_fd_pr__res_high_po_0p69 l=204 mult=1
* sense bypass, moves the VMID pole out of the common-mode loop
XCBP OUTP VMID sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=1
XCBN OUTN VMID sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=1

* CMFB pair
* each tail copies the replica diode 1:1
XPT1 S1 VBPT VDD VDD sky130_fd_pr__pfet_01v8_lvt W=160 L=2 nf=16 AD=23.2 AS=26.1 PD=174 PS=189
XPT2 S1 VBPT VDD VDD sky130_fd_pr__pfet_01v8_lvt W=160 L=2 nf=16 AD=23.2 AS=26.1 PD=174 PS=189
* Short and wide at the former gate area, so that VSG leaves the tails their
* VSD at sf, 1.7 V, -40 C (0.70 V there, against 0.80 V at W/L 60/1) while
* matching and the load on VMID and VOCM stay as they were.
XP1 D1 VMID S1 VDD sky130_fd_pr__pfet_01v8_lvt W=120 L=0.5 nf=12 AD=17.4 AS=20.3 PD=123.5 PS=144.1
XP2 NG VOCM S1 VDD sky130_fd_pr__pfet_01v8_lvt W=120 L=0.5 nf=12 AD=17.4 AS=20.3 PD=123.5 PS=144.1
* dummy diode keeps the two drains at one level
* same flavour and L as the sinks, so the 0.62:1 ratio holds over corners
* With the trim at the sink gates the outputs no longer carry the DAC's
* current, so the sinks carry less. The 90/2 diode keeps the pair's split
* where it was with 80/2 and the DAC at the outputs.
XND1 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=90 L=2 nf=9 AD=13.05 AS=15.95 PD=92.6 PS=113.2
XND2 NG NG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=90 L=2 nf=9 AD=13.05 AS=15.95 PD=92.6 PS=113.2

* output sinks, 0.62:1 from NG
* The sinks carry only the mirror's remaining DC current (13 uA at ff_cold).
* Of the flavours and lengths tried, lvt at L = 2 gives the most linear
* conductance (2.8 uS at ff_cold) for the least curvature of current against
* VDS over the swing. W/L 28 keeps VDSAT near 0.05 V at the bottom of it.
XNSP OUTP SGP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=56 L=2 nf=4 AD=8.12 AS=12.18 PD=57.2 PS=85.7
XNSN OUTN SGN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=56 L=2 nf=4 AD=8.12 AS=12.18 PD=57.2 PS=85.7

* sink gate resistors, the trim's voltage
* The trim DAC steers its units into SGP and SGN, so each step shifts the
* sinks' gates against each other by a voltage (IBIAS / 240 through about
* 3.7k, 0.16 mV a gate). The offset that the trim cancels is threshold
* mismatch of the sinks, mirrors and cascodes, which reaches the output
* through the same transconductances at every temperature.
XRGP NG SGP VSS sky130_fd_pr__res_high_po_0p35 l=3 mult=1
XRGN NG SGN VSS sky130_fd_pr__res_high_po_0p35 l=3 mult=1

* wire loads (estimate)
CwVMID VMID VSS 15f
CwNG NG VSS 30f
CwSGP SGP VSS 10f
CwSGN SGN VSS 10f
CwS1 S1 VSS 20f
CwOUTP OUTP VSS 30f
CwOUTN OUTN VSS 30f
.ends whamult_load
