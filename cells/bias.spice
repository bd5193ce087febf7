* bias: mirror tree of the residue amplifier
.subckt bias ibias vbn vbp vbpc vbcm vcmi vdd vss
* reference, the 2 uA drawn into ibias from outside: low-voltage cascoded diode; the tail unit's
* drain sits at vcmi - VGS1, as in the ota
XMR1 ibias vcmi nr1s vss sg13_lv_nmos w=3.4u l=0.75u ng=2
XMR1S nr1s vcmi nr1 vss sg13_lv_nmos w=3.4u l=0.75u ng=2
* two 2/1 um fingers carry the 2 uA, so each 3/1 um unit finger of the mirrors carries 1.5 uA: the
* amplifier at 1 uA a finger left 1 % of its step unsettled at ss
XMR2 nr1 ibias vss vss sg13_lv_nmos w=4u l=1u ng=2
* vbn and vbcm are RC copies of the reference gate (gate loads only): rppd 0.5 x 20 um = 10.4 kohm
* each; with the tail gates (~0.2 pF) they filter the reference above ~75 MHz and keep the CMFB's
* charge kicks on vbcm off vbn
XR1 ibias vbn vss rppd w=0.5u l=20u
XR2 ibias vbcm vss rppd w=0.5u l=20u
* vbp, 9 uA: low-voltage cascoded PMOS diode (six unit load fingers under six unit cascode
* fingers). XMR4 and XMP1 set the amplifier's 39 uA of load current against its tail, and the
* CMFB takes their mismatch onto the output common mode: 4.7 mV sigma with single fingers, 3.0
* with four, 2.5 with six (bias_match, 30 samples, extracted ota); the current keeps each finger
* a replica of the amplifier's
XMR3 vbp vcmi nr3s vss sg13_lv_nmos w=10.2u l=0.75u ng=6
XMR3S nr3s vcmi nr3 vss sg13_lv_nmos w=10.2u l=0.75u ng=6
XMR4 nr3 vbn vss vss sg13_lv_nmos w=18u l=1u ng=6
XMP1 np1 vbp vdd vdd sg13_lv_pmos w=15u l=1u ng=6
XMP2 vbp vbpc np1 vdd sg13_lv_pmos w=12u l=0.4u ng=6
* vbpc, 1.5 uA: long PMOS diode, VSG larger than the cascode's by ~0.2 V, which is the drain-source
* voltage left to the PMOS current sources (Vdsat 0.12 V at ss at 1 uA a finger; not measured at 1.5)
XMR5 vbpc vcmi nr5s vss sg13_lv_nmos w=1.7u l=0.75u ng=1
XMR5S nr5s vcmi nr5 vss sg13_lv_nmos w=1.7u l=0.75u ng=1
XMR6 nr5 vbn vss vss sg13_lv_nmos w=3u l=1u ng=1
XMP3 vbpc vbpc vdd vdd sg13_lv_pmos w=1u l=4u ng=1
* vcmi, 1.5 uA: input-device replica diode over 91 kohm (rppd 0.5 x 180 um, +-10 % at the resistor
* corners): the resistor stands for the tail's 0.15 V; source impedance ~ 1/gm + R ~ 130 kohm,
* held by the top level's decoupling capacitor
XMP4 np4 vbp vdd vdd sg13_lv_pmos w=2.5u l=1u ng=1
XMP5 vcmi vbpc np4 vdd sg13_lv_pmos w=2u l=0.4u ng=1
XMR7 vcmi vcmi nr7s vss sg13_lv_nmos w=1.7u l=0.75u ng=1
XMR7S nr7s vcmi nr7 vss sg13_lv_nmos w=1.7u l=0.75u ng=1
XR3 nr7 vss vss rppd w=0.5u l=180u
* start-up: every NMOS mirror is cascoded by a replica whose gate is vcmi, and vcmi is fed from
* those mirrors, so vcmi = 0 with no current is a second stable state. While vcmi is low the bench
* current lifts the ibias node and this follower lifts vcmi; in operation its VGS is about -0.2 V
* (ibias node below vcmi) and it carries under 0.1 nA.
XMS1 vdd ibias vcmi vss sg13_lv_nmos w=1u l=0.5u ng=1
.ends bias
