* sonde-ram row decoder

.subckt sonde_decoder_nand2 y a b vdd vss
* stacked pull-down as wide as the pull-ups, for a predecode edge well under 100 ps into four NOR inputs and the predecode wire
XMNA y a n1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.114p pd=1.88u ps=0.98u
XMNB n1 b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.114p as=0.204p pd=0.98u ps=1.88u
* parallel pull-ups sharing the output diffusion
XMPA y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.114p as=0.204p pd=0.98u ps=1.88u
XMPB y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.114p as=0.204p pd=0.98u ps=1.88u
.ends sonde_decoder_nand2

.subckt sonde_decoder_nor2 y a b vdd vss
* series pull-up three times the pull-down width, since it drives one wordline driver's two NAND inputs
XMPA n1 a vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.171p as=0.306p pd=1.28u ps=2.48u
XMPB y b n1 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.171p pd=2.48u ps=1.28u
* parallel pull-downs, minimum for a small fan-out
XMNA y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.057p as=0.102p pd=0.68u ps=1.28u
XMNB y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.057p as=0.102p pd=0.68u ps=1.28u
.ends sonde_decoder_nor2

.subckt sonde_decoder a0 a0_b a1 a1_b a2 a2_b a3 a3_b sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ low_b0 low_b1 low_b2 low_b3 high_b0 high_b1 high_b2 high_b3 vdd vss
* predecode A[1:0], active low
XLOW0 low_b0 a0_b a1_b vdd vss sonde_decoder_nand2
XLOW1 low_b1 a0 a1_b vdd vss sonde_decoder_nand2
XLOW2 low_b2 a0_b a1 vdd vss sonde_decoder_nand2
XLOW3 low_b3 a0 a1 vdd vss sonde_decoder_nand2

* predecode A[3:2], active low
XHIGH0 high_b0 a2_b a3_b vdd vss sonde_decoder_nand2
XHIGH1 high_b1 a2 a3_b vdd vss sonde_decoder_nand2
XHIGH2 high_b2 a2_b a3 vdd vss sonde_decoder_nand2
XHIGH3 high_b3 a2 a3 vdd vss sonde_decoder_nand2

* row selects
XROW0 sel0 low_b0 high_b0 vdd vss sonde_decoder_nor2
XROW1 sel1 low_b1 high_b0 vdd vss sonde_decoder_nor2
XROW2 sel2 low_b2 high_b0 vdd vss sonde_decoder_nor2
XROW3 sel3 low_b3 high_b0 vdd vss sonde_decoder_nor2
XROW4 sel4 low_b0 high_b1 vdd vss sonde_decoder_nor2
XROW5 sel5 low_b1 high_b1 vdd vss sonde_decoder_nor2
XROW6 sel6 low_b2 high_b1 vdd vss sonde_decoder_nor2
XROW7 sel7 low_b3 high_b1 vdd vss sonde_decoder_nor2
XROW8 sel8 low_b0 high_b2 vdd vss sonde_decoder_nor2
XROW9 sel9 low_b1 high_b2 vdd vss sonde_decoder_nor2
XROW10 sel10 low_b2 high_b2 vdd vss sonde_decoder_nor2
XROW11 sel11 low_b3 high_b2 vdd vss sonde_decoder_nor2
XROW12 sel12 low_b0 high_b3 vdd vss sonde_decoder_nor2
XROW13 sel13 low_b1 high_b3 vdd vss sonde_decoder_nor2
XROW14 sel14 low_b2 high_b3 vdd vss sonde_decoder_nor2
XROW15 sel15 low_b3 high_b3 vdd vss sonde_decoder_nor2
.ends sonde_decoder
