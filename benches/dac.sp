* dac: every code of both trim DACs at their trim points
.include cells/ctb_buffer.spice

.option reltol=1e-6 vntol=1n

vdd VDD 0 {vdd}
ibias VDD IBIAS 1u
vin VIN 0 0.5
rin VIN INP 10k

xbuf VDD 0 IBIAS INP OUT OUT TP5 TP4 TP3 TP2 TP1 TP0 TN5 TN4 TN3 TN2 TN1 TN0 ctb_buffer

* code pins, driven from a swept code value through 1 kOhm
vcodep CODEP 0 0
vcoden CODEN 0 0
btp0 CP0 0 v = {vdd}*(floor(floor(abs(v(CODEP))+0.5)/1) - 2*floor(floor(abs(v(CODEP))+0.5)/2))
btp1 CP1 0 v = {vdd}*(floor(floor(abs(v(CODEP))+0.5)/2) - 2*floor(floor(abs(v(CODEP))+0.5)/4))
btp2 CP2 0 v = {vdd}*(floor(floor(abs(v(CODEP))+0.5)/4) - 2*floor(floor(abs(v(CODEP))+0.5)/8))
btp3 CP3 0 v = {vdd}*(floor(floor(abs(v(CODEP))+0.5)/8) - 2*floor(floor(abs(v(CODEP))+0.5)/16))
btp4 CP4 0 v = {vdd}*(floor(floor(abs(v(CODEP))+0.5)/16) - 2*floor(floor(abs(v(CODEP))+0.5)/32))
btp5 CP5 0 v = (v(CODEP) < -0.5) ? {vdd} : 0
rtp0 CP0 TP0 1k
rtp1 CP1 TP1 1k
rtp2 CP2 TP2 1k
rtp3 CP3 TP3 1k
rtp4 CP4 TP4 1k
rtp5 CP5 TP5 1k
btn0 CN0 0 v = {vdd}*(floor(floor(abs(v(CODEN))+0.5)/1) - 2*floor(floor(abs(v(CODEN))+0.5)/2))
btn1 CN1 0 v = {vdd}*(floor(floor(abs(v(CODEN))+0.5)/2) - 2*floor(floor(abs(v(CODEN))+0.5)/4))
btn2 CN2 0 v = {vdd}*(floor(floor(abs(v(CODEN))+0.5)/4) - 2*floor(floor(abs(v(CODEN))+0.5)/8))
btn3 CN3 0 v = {vdd}*(floor(floor(abs(v(CODEN))+0.5)/8) - 2*floor(floor(abs(v(CODEN))+0.5)/16))
btn4 CN4 0 v = {vdd}*(floor(floor(abs(v(CODEN))+0.5)/16) - 2*floor(floor(abs(v(CODEN))+0.5)/32))
btn5 CN5 0 v = (v(CODEN) < -0.5) ? {vdd} : 0
rtn0 CN0 TN0 1k
rtn1 CN1 TN1 1k
rtn2 CN2 TN2 1k
rtn3 CN3 TN3 1k
rtn4 CN4 TN4 1k
rtn5 CN5 TN5 1k

* ladder load, open at DC
rl1 OUT L1 2k
cl1 L1 0 30p
rl2 L1 L2 2k
cl2 L2 0 30p
rl3 L2 L3 2k
cl3 L3 0 30p
rl4 L3 L4 2k
cl4 L4 0 30p
rl5 L4 L5 2k
cl5 L5 0 30p

.control
set num_threads=1

* A few codes defeat Newton, gmin and source stepping here, so the last fallback is a
* 2 ms transient to the operating point. A leftover input current means it was too short.
optran 1 1 1 1u 2m 0

* p DAC at 0.5 V
dc vcodep -31 31 1
let leak = vecmax(abs(v(INP) - v(VIN)))
if leak > 1e-6
  echo "Error: input current through the source resistor, operating point not reached"
end
let errors = (v(OUT) - v(VIN))*1000
let steps = errors[1,62] - errors[0,61]
let step = (errors[62] - errors[0])/62
let up = errors[62] - errors[31]
let down = errors[31] - errors[0]
let coverage = (up + down - abs(up - down))/2
let worst = vecmin(steps)/step
echo "step_mv = $&step"
echo "range_mv = $&coverage"
echo "min_step_lsb = $&worst"

* n DAC at VDD-0.5 V
op
let level = v(VDD) - 0.5
alter vin dc = $&level
dc vcoden -31 31 1
let leak = vecmax(abs(v(INP) - v(VIN)))
if leak > 1e-6
  echo "Error: input current through the source resistor, operating point not reached"
end
let errors = (v(OUT) - v(VIN))*1000
let steps = errors[1,62] - errors[0,61]
let step = (errors[62] - errors[0])/62
let up = errors[62] - errors[31]
let down = errors[31] - errors[0]
let coverage = (up + down - abs(up - down))/2
let worst = vecmin(steps)/step
echo "step_mv = $&step"
echo "range_mv = $&coverage"
echo "min_step_lsb = $&worst"
.endc
.end
