* thetalin noiseref: matched resistor network, the noise figure reference of the ac bench

* same source line as the ac bench, 290 K
VSRC src 0 dc 0 ac 1
RSRC src in 50 temp=-10.15
RLOAD in 0 50

.control
set num_threads=1
* one point per summary gives each resistor's share
noise v(in) vsrc lin 1 2.44g 2.44g 1
let k = 1.380649e-23
let gain2 = (inoise_spectrum/onoise_spectrum)^-2
let source_k = onoise_rsrc^2/(4*k*50*gain2)
let load_k = onoise_rload^2/(4*k*50*gain2)
let nf = 10*log10(inoise_spectrum^2/(4*k*290*50))
let nf_expected = 10*log10(1 + load_k/290)
echo "source_k = $&source_k"
echo "load_k = $&load_k"
echo "nf_db = $&nf"
echo "nf_expected_db = $&nf_expected"
.endc
.end
