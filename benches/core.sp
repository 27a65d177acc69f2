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

* code pins low
rtp5 TP5 0 1k
rtp4 TP4 0 1k
rtp3 TP3 0 1k
rtp2 TP2 0 1k
rtp1 TP1 0 1k
rtp0 TP0 0 1k
rtn5 TN5 0 1k
rtn4 TN4 0 1k
rtn3 TN3 0 1k
rtn2 TN2 0 1k
rtn1 TN1 0 1k
rtn0 TN0 0 1k

* the ladder is open at DC, so OUT carries no load here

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
