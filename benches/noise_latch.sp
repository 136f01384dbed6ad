* sonde-ram latch noise at one held state

* .noise needs the default sparse solver, because KLU breaks it
.option sparse

.param input_level=0

* array supply and input
Vvdda vdda 0 {varray}
Vinput source 0 dc {input_level} ac 1
Rinput source in 1k

* inverter loaded by its twin
XDRIVER in out vdda 0 sonde_bitcell_inverter
XTWIN out twin_out vdda 0 sonde_bitcell_inverter

.control
op
let output_level = v(out)
print output_level
noise v(out) vinput dec 20 1 100g
setplot noise1
let output_psd = onoise_spectrum * onoise_spectrum
wrdata latch_noise_psd.txt output_psd
setplot noise2
print onoise_total
.endc

.end
