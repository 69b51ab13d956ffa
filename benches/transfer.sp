* ---------------------------------------------------------------------------
* transfer.sp  DC transfer, linearity and headroom
* ---------------------------------------------------------------------------
.include circuits/whamult_core.spice
.include circuits/whamult_load.spice
.include circuits/whamult_trim_dac.spice
.include circuits/whamult_preamp.spice
.include circuits/whamult_latch.spice
.include circuits/whamult_cal_switch.spice
.include circuits/whamult_bias.spice
.include circuits/whamult.spice

* supplies and bias
VDD VDD 0 {vdd}
VEN EN 0 {vdd}
IBIAS VDD IBIAS 10u
VCLK CLK 0 0

* logic levels held by the bench: trim at mid-code, calibration off
VCAL CAL 0 0
VT5 TRIM5 0 {vdd}
VT4 TRIM4 0 0
VT3 TRIM3 0 0
VT2 TRIM2 0 0
VT1 TRIM1 0 0
VT0 TRIM0 0 0

* inputs, 1k source impedance
VX XD 0 0
VY YD 0 0
BXP XPS 0 V = 1.30 + V(XD)/2
BXN XNS 0 V = 1.30 - V(XD)/2
BYP YPS 0 V = 1.00 + V(YD)/2
BYN YNS 0 V = 1.00 - V(YD)/2
RXP XPS XP 1k
RXN XNS XN 1k
RYP YPS YP 1k
RYN YNS YN 1k

XDUT VDD 0 XP XN YP YN IBIAS CLK EN OUTP OUTN COMP TRIM5 TRIM4 TRIM3 TRIM2
+ TRIM1 TRIM0 CAL whamult

* next stage
CLP OUTP 0 2p
CLN OUTN 0 2p

* probe copies of core devices for the headroom figures
ECYA cya 0 xdut.xcore.ya 0 1
ECYB cyb 0 xdut.xcore.yb 0 1
ECPA cpa 0 xdut.xcore.pa 0 1
ECPB cpb 0 xdut.xcore.pb 0 1
ECOP cop 0 OUTP 0 1
ECON con 0 OUTN 0 1
ECBC cbc 0 xdut.vbpc 0 1
ECBP cbp 0 xdut.vbp 0 1
ECBR cbr 0 xdut.xcore.vbpr 0 1
ECRR crr 0 xdut.xcore.rr 0 1
ECXM cxm 0 xdut.xmid 0 1
ECCN ccn 0 xdut.xcore.vcn 0 1
ECDA cda 0 xdut.xcore.da 0 1
ECDB cdb 0 xdut.xcore.db 0 1
ECQA cqa 0 xdut.xcore.qa 0 1
ECQB cqb 0 xdut.xcore.qb 0 1
ECCU ccu 0 xdut.xcore.vcu 0 1
ECFA cfa 0 xdut.xcore.fa 0 1
ECFB cfb 0 xdut.xcore.fb 0 1
ECSA csa 0 xdut.xcore.sa 0 1
ECSB csb 0 xdut.xcore.sb 0 1
ECGA cga 0 xdut.xcore.ga 0 1
ECGB cgb 0 xdut.xcore.gb 0 1
ECXP cxp 0 xdut.gxp 0 1
ECXN cxn 0 xdut.gxn 0 1
ECYP cyp 0 xdut.gyp 0 1
ECYN cyn 0 xdut.gyn 0 1
XQPOA  cya cpa VDD VDD sky130_fd_pr__pfet_01v8_lvt W=200 L=2 nf=10
XQPOB  cyb cpb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=200 L=2 nf=10
XQPXA  cqa cbr VDD VDD sky130_fd_pr__pfet_01v8_lvt W=70 L=8 nf=4
XQPXB  cqb cbr VDD VDD sky130_fd_pr__pfet_01v8_lvt W=70 L=8 nf=4
XQPCOA cop cbc cya VDD sky130_fd_pr__pfet_01v8 W=400 L=1 nf=20
XQPCOB con cbc cyb VDD sky130_fd_pr__pfet_01v8 W=400 L=1 nf=20
XQPFA  cfa cbp VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=4 nf=2
XQPFB  cfb cbp VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=4 nf=2
XQMCA  cqa ccn cda 0 sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=4
XQMCB  cqb ccn cdb 0 sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=4
XQMUA  cpa ccu cqa 0 sky130_fd_pr__nfet_01v8_lvt W=12 L=0.5 nf=2
XQMUB  cpb ccu cqb 0 sky130_fd_pr__nfet_01v8_lvt W=12 L=0.5 nf=2
XQMCR  cbr ccn crr 0 sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=2
XQMFA  cfa cyn csa 0 sky130_fd_pr__nfet_01v8_lvt W=24 L=6 nf=4
XQMFB  cfb cyp csb 0 sky130_fd_pr__nfet_01v8_lvt W=24 L=6 nf=4
XQMSA  csa cga 0 0 sky130_fd_pr__nfet_01v8 W=30 L=1 nf=2
XQMSB  csb cgb 0 0 sky130_fd_pr__nfet_01v8 W=30 L=1 nf=2
XQM1   cda cxp csa 0 sky130_fd_pr__nfet_01v8_lvt W=3.5 L=8 nf=1
XQM2   cdb cxn csa 0 sky130_fd_pr__nfet_01v8_lvt W=3.5 L=8 nf=1
XQM3   cda cxn csb 0 sky130_fd_pr__nfet_01v8_lvt W=3.5 L=8 nf=1
XQM4   cdb cxp csb 0 sky130_fd_pr__nfet_01v8_lvt W=3.5 L=8 nf=1
XQMRA  crr cxm csa 0 sky130_fd_pr__nfet_01v8_lvt W=3.5 L=8 nf=1
XQMRB  crr cxm csb 0 sky130_fd_pr__nfet_01v8_lvt W=3.5 L=8 nf=1

* In the sign-off's HSPICE compatibility mode a DC sweep solves every point
* from scratch, where Newton alone does not converge within itl1, so each
* point goes straight to gmin stepping (noopiter), and KLU factors the
* matrix of that stepping in less time than Sparse. Neither changes a value:
* an 11-point sweep of x at y = 0.25 V printed the same outputs with both
* and without (tt, nominal), in 9.9 s against 17.1 s.
.option klu noopiter

.control
set wr_singlescale
set wr_vecnames

* sweeps
set outmax = -10
set outmin = 10
foreach yv 0.25 -0.25
  alter VY dc=$yv
  dc VX -0.25 0.25 0.01
  let vout = v(outp) - v(outn)
  if $yv > 0
    wrdata sweep_x_yp.txt vout
  else
    wrdata sweep_x_yn.txt vout
  end
  let item = vecmax(v(outp))
  if item > $outmax
    set outmax = "$&item"
  end
  let item = vecmax(v(outn))
  if item > $outmax
    set outmax = "$&item"
  end
  let item = vecmin(v(outp))
  if item < $outmin
    set outmin = "$&item"
  end
  let item = vecmin(v(outn))
  if item < $outmin
    set outmin = "$&item"
  end
end
alter VY dc=0
foreach xv 0.25 -0.25
  alter VX dc=$xv
  dc VY -0.25 0.25 0.01
  let vout = v(outp) - v(outn)
  if $xv > 0
    wrdata sweep_y_xp.txt vout
  else
    wrdata sweep_y_xn.txt vout
  end
  let item = vecmax(v(outp))
  if item > $outmax
    set outmax = "$&item"
  end
  let item = vecmax(v(outn))
  if item > $outmax
    set outmax = "$&item"
  end
  let item = vecmin(v(outp))
  if item < $outmin
    set outmin = "$&item"
  end
  let item = vecmin(v(outn))
  if item < $outmin
    set outmin = "$&item"
  end
end

* common-mode error and output at rest, the calibration state
alter VX dc=0
alter VY dc=0
op
let vrest = v(outp) - v(outn)
echo "rest $&vrest" > rest.txt
set cmmax = 0
let item = abs((v(outp) + v(outn)) / 2 - v(xdut.vocm))
if item > $cmmax
  set cmmax = "$&item"
end

* headroom at the four quadrant points
* Core devices are read through probe copies in the bench, biased at the
* core's node voltages by unity-gain copies, because the drawn core's own
* devices carry extractor names. The load's devices are read directly.
set afmin = 10
set ifmin = 1
set satmin = 10
set trimin = 10
foreach xv 0.25 -0.25
  foreach yv 0.25 -0.25
    alter VX dc=$xv
    alter VY dc=$yv
    op
    let af = (v(xdut.xcore.sb) - v(xdut.xcore.sa)) / $yv
    let item = af
    if item < $afmin
      set afmin = "$&item"
    end
    let item = abs((v(outp) + v(outn)) / 2 - v(xdut.vocm))
    if item > $cmmax
      set cmmax = "$&item"
    end
    let item = @m.xqmfa.msky130_fd_pr__nfet_01v8_lvt[id]
    if item < $ifmin
      set ifmin = "$&item"
    end
    let item = @m.xqmfb.msky130_fd_pr__nfet_01v8_lvt[id]
    if item < $ifmin
      set ifmin = "$&item"
    end
    let item = abs(@m.xqpoa.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xqpoa.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    if item < $satmin
      set satmin = "$&item"
    end
    let item = abs(@m.xqpxa.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xqpxa.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    if item < $satmin
      set satmin = "$&item"
    end
    let item = abs(@m.xqpxb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xqpxb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    if item < $satmin
      set satmin = "$&item"
    end
    let item = abs(@m.xqpob.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xqpob.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    if item < $satmin
      set satmin = "$&item"
    end
    let item = abs(@m.xqpcoa.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xqpcoa.msky130_fd_pr__pfet_01v8[vdsat])
    if item < $satmin
      set satmin = "$&item"
    end
    let item = abs(@m.xqpcob.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xqpcob.msky130_fd_pr__pfet_01v8[vdsat])
    if item < $satmin
      set satmin = "$&item"
    end
    let item = abs(@m.xdut.xload.xpt1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xload.xpt1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    if item < $satmin
      set satmin = "$&item"
    end
    let item = abs(@m.xdut.xload.xpt2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xload.xpt2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    if item < $satmin
      set satmin = "$&item"
    end
    let item = abs(@m.xqpfa.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xqpfa.msky130_fd_pr__pfet_01v8[vdsat])
    if item < $satmin
      set satmin = "$&item"
    end
    let item = abs(@m.xqpfb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xqpfb.msky130_fd_pr__pfet_01v8[vdsat])
    if item < $satmin
      set satmin = "$&item"
    end
    let item = @m.xqmca.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xqmca.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    if item < $satmin
      set satmin = "$&item"
    end
    let item = @m.xqmcb.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xqmcb.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    if item < $satmin
      set satmin = "$&item"
    end
    let item = @m.xqmua.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xqmua.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    if item < $satmin
      set satmin = "$&item"
    end
    let item = @m.xqmub.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xqmub.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    if item < $satmin
      set satmin = "$&item"
    end
    let item = @m.xqmcr.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xqmcr.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    if item < $satmin
      set satmin = "$&item"
    end
    let item = @m.xqmfa.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xqmfa.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    if item < $satmin
      set satmin = "$&item"
    end
    let item = @m.xqmfb.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xqmfb.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    if item < $satmin
      set satmin = "$&item"
    end
    let item = @m.xqmsa.msky130_fd_pr__nfet_01v8[vds] - @m.xqmsa.msky130_fd_pr__nfet_01v8[vdsat]
    if item < $satmin
      set satmin = "$&item"
    end
    let item = @m.xqmsb.msky130_fd_pr__nfet_01v8[vds] - @m.xqmsb.msky130_fd_pr__nfet_01v8[vdsat]
    if item < $satmin
      set satmin = "$&item"
    end
    let item = @m.xdut.xload.xnsp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xload.xnsp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    if item < $satmin
      set satmin = "$&item"
    end
    let item = @m.xdut.xload.xnsn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xload.xnsn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    if item < $satmin
      set satmin = "$&item"
    end
    let item = @m.xqm1.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xqm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xqm1.msky130_fd_pr__nfet_01v8_lvt[vth]
    if item < $trimin
      set trimin = "$&item"
    end
    let item = @m.xqm2.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xqm2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xqm2.msky130_fd_pr__nfet_01v8_lvt[vth]
    if item < $trimin
      set trimin = "$&item"
    end
    let item = @m.xqm3.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xqm3.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xqm3.msky130_fd_pr__nfet_01v8_lvt[vth]
    if item < $trimin
      set trimin = "$&item"
    end
    let item = @m.xqm4.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xqm4.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xqm4.msky130_fd_pr__nfet_01v8_lvt[vth]
    if item < $trimin
      set trimin = "$&item"
    end
    let item = @m.xqmra.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xqmra.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xqmra.msky130_fd_pr__nfet_01v8_lvt[vth]
    if item < $trimin
      set trimin = "$&item"
    end
    let item = @m.xqmrb.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xqmrb.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xqmrb.msky130_fd_pr__nfet_01v8_lvt[vth]
    if item < $trimin
      set trimin = "$&item"
    end
  end
end

let af_min = $afmin
let follower_min_ua = $ifmin * 1e6
let headroom_min_mv = $satmin * 1000
let triode_margin_mv = $trimin * 1000
let cm_error_mv = $cmmax * 1000
let out_max_v = $outmax
let out_min_v = $outmin
echo "af_min = $&af_min"
echo "follower_min_ua = $&follower_min_ua"
echo "headroom_min_mv = $&headroom_min_mv"
echo "triode_margin_mv = $&triode_margin_mv"
echo "cm_error_mv = $&cm_error_mv"
echo "out_max_v = $&out_max_v"
echo "out_min_v = $&out_min_v"
.endc
.end
