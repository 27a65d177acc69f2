* cmrr: DC common-mode rejection of each pair alone, codes zero
.include cells/ctb_buffer.spice

.param bottom=0.2 top=1.6

vdd VDD 0 {vdd}
ibias VDD IBIAS 1u

* input from bottom at fraction 0 to top at fraction 1
vfraction FRACTION 0 0
ein VIN BOTTOM FRACTION 0 {top-bottom}
vbottom BOTTOM 0 {bottom}
rin VIN INP 10k

xbuf VDD 0 IBIAS INP OUT OUT TP5 TP4 TP3 TP2 TP1 TP0 TN5 TN4 TN3 TN2 TN1 TN0 ctb_buffer

* column load and code pins
.include benches/column.inc

.option reltol=1e-6 vntol=1n

.control
set num_threads=1

* A few operating points defeat Newton, gmin and source stepping, so the last
* fallback is a 2 ms transient to the operating point.
optran 1 1 1 1u 2m 0

* pair ranges from the circuit's own switch bias
* At VSW-0.7 V and VSW+0.7 V the other pair carries under 1e-5 of the tail at every corner.
save vdd xbuf.vsw
op
let crossover = v(xbuf.vsw)
echo "vsw_v = $&crossover"
let level = crossover - 0.7
set p_top = "$&level"
let level = crossover + 0.7
set n_bottom = "$&level"
let level = v(vdd) - 0.2
set n_top = "$&level"

* p pair
alterparam bottom = 0.2
alterparam top = $p_top
reset
save vin out
dc vfraction 0 1 0.1
let last = length(v(out)) - 1
let change = abs(v(out)[last] - v(vin)[last] - v(out)[0] + v(vin)[0])
if change eq 0
  echo "Error: the p pair range shows no change of offset"
else
  let dc_db = 20*log10((v(vin)[last] - v(vin)[0])/change)
  echo "dc_db = $&dc_db"
end

* n pair
alterparam bottom = $n_bottom
alterparam top = $n_top
reset
save vin out
dc vfraction 0 1 0.1
let last = length(v(out)) - 1
let change = abs(v(out)[last] - v(vin)[last] - v(out)[0] + v(vin)[0])
if change eq 0
  echo "Error: the n pair range shows no change of offset"
else
  let dc_db = 20*log10((v(vin)[last] - v(vin)[0])/change)
  echo "dc_db = $&dc_db"
end
.endc
.end
