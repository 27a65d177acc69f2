* noise: output noise at mid supply, codes zero
.include cells/ctb_buffer.spice

.param ladder=1

vdd VDD 0 {vdd}
ibias VDD IBIAS 1u
vin VIN 0 {vdd/2} ac 1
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

* ladder, or 10 pF alone
rl1 OUT L1 {ladder*2k + (1-ladder)*1m}
cl1 L1 0 {ladder*30p + (1-ladder)*10p}
rl2 L1 L2 2k
cl2 L2 0 {ladder*30p}
rl3 L2 L3 2k
cl3 L3 0 {ladder*30p}
rl4 L3 L4 2k
cl4 L4 0 {ladder*30p}
rl5 L4 L5 2k
cl5 L5 0 {ladder*30p}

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
.endc
.end
