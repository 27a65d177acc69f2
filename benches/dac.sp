* dac: every code of both trim DACs at their trim points
.include cells/ctb_buffer.spice

.option reltol=1e-6 vntol=1n

vdd VDD 0 {vdd}
ibias VDD IBIAS 1u
vin VIN 0 0.5
rin VIN INP 10k

xbuf VDD 0 IBIAS INP OUT OUT TP5 TP4 TP3 TP2 TP1 TP0 TN5 TN4 TN3 TN2 TN1 TN0 ctb_buffer

* column load and code pins, codes swept on vcodep and vcoden
.include benches/column.inc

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
