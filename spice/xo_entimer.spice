* Cobtrel EN timer

.subckt xo_entimer VDD VSS EN EN_B EN_DELAYED

* Charge at once while EN is high
Xinv en_n EN VDD VSS sg13g2_inv_1
XMP rc en_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u
* W charges 1.35 pF within about 15 ns of EN rising

* Discharge slowly into EN once it falls
* 1 MOhm with 1.35 pF reaches the buffer's threshold 1.1 us after EN falls
* at tt and 0.65 us at ff_hot, over three times the five clock edges
* (200 ns) that a stop takes
XR EN rc VSS rhigh w=0.5u l=370u b=0
XC rc VSS cap_cmim w=30u l=30u

* Empty the capacitor once the analog is off
* A node left to creep down through the resistor would hold the buffer's
* input near its threshold for microseconds and draw about 0.6 uA.
XMN rc EN_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u

Xbuf EN_DELAYED rc VDD VSS sg13g2_buf_1

.ends xo_entimer
