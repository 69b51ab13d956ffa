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

* headroom at the four quadrant points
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
    let item = @m.xdut.xcore.xmfa.msky130_fd_pr__nfet_01v8_lvt[id]
    if item < $ifmin
      set ifmin = "$&item"
    end
    let item = @m.xdut.xcore.xmfb.msky130_fd_pr__nfet_01v8_lvt[id]
    if item < $ifmin
      set ifmin = "$&item"
    end
    let item = (@m.xdut.xcore.xmca.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xmca.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    if item < $satmin
      set satmin = "$&item"
    end
    let item = (@m.xdut.xcore.xmcb.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xmcb.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    if item < $satmin
      set satmin = "$&item"
    end
    let item = (abs(@m.xdut.xcore.xpca.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xpca.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    if item < $satmin
      set satmin = "$&item"
    end
    let item = (abs(@m.xdut.xcore.xpcb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xpcb.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    if item < $satmin
      set satmin = "$&item"
    end
    let item = (abs(@m.xdut.xcore.xpoa.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xpoa.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    if item < $satmin
      set satmin = "$&item"
    end
    let item = (abs(@m.xdut.xcore.xpob.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xpob.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    if item < $satmin
      set satmin = "$&item"
    end
    let item = (abs(@m.xdut.xcore.xpcoa.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xpcoa.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    if item < $satmin
      set satmin = "$&item"
    end
    let item = (abs(@m.xdut.xcore.xpcob.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xpcob.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    if item < $satmin
      set satmin = "$&item"
    end
    let item = (@m.xdut.xload.xnsp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xload.xnsp.msky130_fd_pr__nfet_01v8[vdsat])
    if item < $satmin
      set satmin = "$&item"
    end
    let item = (@m.xdut.xload.xnsn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xload.xnsn.msky130_fd_pr__nfet_01v8[vdsat])
    if item < $satmin
      set satmin = "$&item"
    end
    let item = (@m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[vth])
    if item < $trimin
      set trimin = "$&item"
    end
    let item = (@m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[vth])
    if item < $trimin
      set trimin = "$&item"
    end
    let item = (@m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8_lvt[vth])
    if item < $trimin
      set trimin = "$&item"
    end
    let item = (@m.xdut.xcore.xm4.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xdut.xcore.xm4.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xm4.msky130_fd_pr__nfet_01v8_lvt[vth])
    if item < $trimin
      set trimin = "$&item"
    end
  end
end

let af_min = $afmin
let follower_min_ua = $ifmin * 1e6
let headroom_min_mv = $satmin * 1000
let triode_margin_mv = $trimin * 1000
let out_max_v = $outmax
let out_min_v = $outmin
echo "af_min = $&af_min"
echo "follower_min_ua = $&follower_min_ua"
echo "headroom_min_mv = $&headroom_min_mv"
echo "triode_margin_mv = $&triode_margin_mv"
echo "out_max_v = $&out_max_v"
echo "out_min_v = $&out_min_v"
.endc
.end
