* ---------------------------------------------------------------------------
* offset_split.sp  untrimmed output offset sensitivity by device
* ---------------------------------------------------------------------------
* The device list is generated at run time from ngspice's expanded listing
* (tools/offset_split.py), so every MOSFET of whamult_core and whamult_load
* is moved, whatever the netlist holds. The instance names are those of the
* schematic, so the bench must run with --schematic.
* delvto moves the signed threshold of an nfet and a pfet alike, so +1 mV
* acts as 1 mV taken off the gate. Note that the figures are referred to the
* threshold, not to the gate. The kit's pfet_01v8_lvt answers 1 mV of delvto
* with 7 to 24 % less output change than 1 mV at its gate, depending on its
* size and bias, while nfet_01v8_lvt agrees within about 1 %.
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

* reset code, calibration off
VCAL CAL 0 0
VT5 TRIM5 0 {vdd}
VT4 TRIM4 0 0
VT3 TRIM3 0 0
VT2 TRIM2 0 0
VT1 TRIM1 0 0
VT0 TRIM0 0 0

* inputs at x = y = 0, 1k source impedance
VXP XPS 0 1.30
VXN XNS 0 1.30
VYP YPS 0 1.00
VYN YNS 0 1.00
RXP XPS XP 1k
RXN XNS XN 1k
RYP YPS YP 1k
RYN YNS YN 1k

XDUT VDD 0 XP XN YP YN IBIAS CLK EN OUTP OUTN COMP TRIM5 TRIM4 TRIM3 TRIM2
+ TRIM1 TRIM0 CAL whamult

.control
* rest point
op
let vrest = v(outp) - v(outn)
set base = $curplot
let temp = @rxp[temp]
echo "temp $&temp" > offset_split.txt

* device list
listing expand > expanded.txt
shell python3 $ROOT/tools/offset_split.py devices expanded.txt devices.cir xdut.xcore xdut.xload
source devices.cir

* one device at a time
set count = 0
foreach device $devices
  alter @{$device}[delvto] = 1m
  op
  let split = (v(outp) - v(outn) - {$base}.vrest) / 1m
  echo "$device $&split" >> offset_split.txt
  alter @{$device}[delvto] = 0
  let count = $count + 1
  set count = "$&count"
end

* rest point again, with every delvto back at 0
op
let rest_repeat_uv = (v(outp) - v(outn) - {$base}.vrest) * 1e6
let rest_offset_mv = {$base}.vrest * 1000
echo "rest_offset_mv = $&rest_offset_mv"
echo "rest_repeat_uv = $&rest_repeat_uv"
echo "split_devices = $count"
.endc
.end
