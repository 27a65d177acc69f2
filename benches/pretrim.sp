* pretrim: offset of each pair alone and at the crossover, codes zero
.include cells/ctb_buffer.spice

.option reltol=1e-6 vntol=1n

vdd VDD 0 {vdd}
ibias VDD IBIAS 1u
vin VIN 0 0.5
rin VIN INP 10k

xbuf VDD 0 IBIAS INP OUT OUT TP5 TP4 TP3 TP2 TP1 TP0 TN5 TN4 TN3 TN2 TN1 TN0 ctb_buffer

* column load and code pins
.include benches/column.inc

.control
set num_threads=1

* A few operating points defeat Newton, gmin and source stepping, so the last
* fallback is a 2 ms transient to the operating point.
optran 1 1 1 1u 2m 0

* p pair alone
op
let offset = (v(OUT) - v(VIN))*1000
echo "offset_p_mv = $&offset"
let vsw = v(xbuf.VSW)
set switch_level = "$&vsw"

* n pair alone
let level = v(VDD) - 0.5
alter vin dc = $&level
op
let offset = (v(OUT) - v(VIN))*1000
echo "offset_n_mv = $&offset"

* crossover, at the switch bias
alter vin dc = $switch_level
op
let offset = (v(OUT) - v(VIN))*1000
echo "offset_crossover_mv = $&offset"
.endc
.end
