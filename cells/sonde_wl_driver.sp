* sonde-ram wordline driver

.subckt sonde_wl_driver_nand2 y a b vdd vss
* stacked pull-down twice minimum so the driving inverter's PMOS turns on fast
XMNA y a n1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.114p pd=1.88u ps=0.98u
XMNB n1 b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.114p as=0.204p pd=0.98u ps=1.88u
XMPA y a vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.0855p as=0.153p pd=0.83u ps=1.58u
XMPB y b vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.0855p as=0.153p pd=0.83u ps=1.58u
.ends sonde_wl_driver_nand2

.subckt sonde_wl_driver_inv y a vdd vss
* 1.5 um pull-up raises the drawn read wordline (19.1 fF of wire and 16 read gates) from 10 to 90%
* in 0.13 ns at tt and 0.18 ns at ss, -40 C (replica testbench)
XMP y a vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
* 0.6 um pull-down holds an unselected wordline below 0.1 VDD against coupling from the bitlines
XMN y a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
.ends sonde_wl_driver_inv

.subckt sonde_wl_driver sel rwlen wwlen clamp rwl wwl vdd vss
* read wordline
XNANDR rwl_b sel rwlen vdd vss sonde_wl_driver_nand2
XINVR rwl rwl_b vdd vss sonde_wl_driver_inv

* write wordline
XNANDW wwl_b sel wwlen vdd vss sonde_wl_driver_nand2
XINVW wwl wwl_b vdd vss sonde_wl_driver_inv

* wake clamps
* CLAMP comes from VDD and is high from sleep entry to the first edge after wake. While VDDP
* rises the NAND output lags it, and without the clamps every wordline rose to 0.2 V at ss,
* -40 C. 0.5 um holds a wordline near VSS against the 1.5 um pull-up at low gate drive.
XCLR rwl clamp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCLW wwl clamp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends sonde_wl_driver
