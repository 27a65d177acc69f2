* noise: output noise at mid supply, codes zero
.include cells/ctb_buffer.spice


vdd VDD 0 {vdd}
ibias VDD IBIAS 1u
vin VIN 0 {vdd/2} ac 1
rin VIN INP 10k

xbuf VDD 0 IBIAS INP OUT OUT TP5 TP4 TP3 TP2 TP1 TP0 TN5 TN4 TN3 TN2 TN1 TN0 ctb_buffer

* column load and code pins
.include benches/column.inc

* SPARSE, because KLU breaks .noise
.option sparse

.control
set num_threads=1

* A few operating points defeat Newton, gmin and source stepping, so the last
* fallback is a 2 ms transient to the operating point.
optran 1 1 1 1u 2m 0
noise v(OUT) vin dec 50 100 1meg
setplot noise2
let output_uvrms = onoise_total*1e6
echo "output_uvrms = $&output_uvrms"

* input level and codes of the figure
let noise_inp_v = @vin[dc]
let noise_vdd_v = @vdd[dc]
let noise_code_p = @vcodep[dc]
let noise_code_n = @vcoden[dc]
echo "noise_inp_v = $&noise_inp_v"
echo "noise_vdd_v = $&noise_vdd_v"
echo "noise_code_p = $&noise_code_p"
echo "noise_code_n = $&noise_code_n"
.endc
.end
