* core: offset of each pair alone with the drawn core extracted, codes zero
.include cells/ctb_buffer.spice
.include cells/ctb_bias.spice
.include cells/ctb_trim_dac.spice
.include cells/ctb_output_stage.spice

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

* Same fallback as the pretrim bench: a 2 ms transient to the operating point
* when Newton, gmin and source stepping all fail.
optran 1 1 1 1u 2m 0

* p pair alone
op
let offset = (v(OUT) - v(VIN))*1000
echo "offset_mv = $&offset"

* n pair alone
let level = v(VDD) - 0.5
alter vin dc = $&level
op
let offset = (v(OUT) - v(VIN))*1000
echo "offset_mv = $&offset"
.endc
.end
