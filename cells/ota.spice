* ota: single-stage residue amplifier
.subckt ota inp inn outp outn cmc vbn vbp vbpc vdd vss
* input pair, 19.5 uA each: each input device is two stacked 13 x 1.7/0.75 um devices with a common
* gate (drain-side XM1/XM2, source-side XM1S/XM2S), moderate inversion, gm 305 uS at ff
* (core_ota). The lower device runs at a small drain-source voltage and degenerates the
* upper one: in the kit's models the stack reaches gm*ro ~ 33 dB at Vds ~ 0.4 V, where a single
* 1.5 um device of the same area reaches 29 dB (Cgg ~ 0.16 pF either way).
XM1 outp inp sp vss sg13_lv_nmos w=22.1u l=0.75u ng=13
XM1S sp inp tail vss sg13_lv_nmos w=22.1u l=0.75u ng=13
XM2 outn inn sn vss sg13_lv_nmos w=22.1u l=0.75u ng=13
XM2S sn inn tail vss sg13_lv_nmos w=22.1u l=0.75u ng=13
* PMOS current sources, 19.5 uA each: 13 x 2.5/1 um fingers (the pair of devices above a 0.81 V
* output at 1.08 V has 0.27 V)
XM3 psp vbp vdd vdd sg13_lv_pmos w=32.5u l=1u ng=13
XM4 psn vbp vdd vdd sg13_lv_pmos w=32.5u l=1u ng=13
* PMOS cascodes: 13 x 2/0.4 um fingers, near weak inversion; their source node pole sits above 300 MHz
XM5 outp vbpc psp vdd sg13_lv_pmos w=26u l=0.4u ng=13
XM6 outn vbpc psn vdd sg13_lv_pmos w=26u l=0.4u ng=13
* tail halves, 19.5 uA each: 13 x 3/1 um fingers under a 0.15 V tail node
XM7 tail vbn vss vss sg13_lv_nmos w=39u l=1u ng=13
XM8 tail cmc vss vss sg13_lv_nmos w=39u l=1u ng=13
.ends ota
