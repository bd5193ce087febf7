* cmfb: switched-capacitor common-mode feedback
.subckt cmfb outp outn vcm vbcm cmc phi1 phi1b phi2 phi2b vdd vss
* sense: 8.1 x 8.1 um cap_cmim = 100 fF a side; top plate (PLUS) on the high-impedance cmc node
XCS1 cmc outp cap_cmim w=8.1u l=8.1u
XCS2 cmc outn cap_cmim w=8.1u l=8.1u

* refresh: 8.06 x 8.06 um cap_cmim = 100 fF a side, top plate on the cmc / vbcm side. The
* switches' charge injection lands on these plates once a cycle and sets the output common
* mode's offset: 50 fF left +10.9 mV at ff, 100 fF +7.0 mV (startup bench, schematic).
XCR1 rb1 ra1 cap_cmim w=8.06u l=8.06u
XCR2 rb2 ra2 cap_cmim w=8.06u l=8.06u

* phi1: CR1 across (outp, cmc), CR2 across (outn, cmc); minimum gates, they carry only the
* refresh charge
XN1 ra1 phi1 outp vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XP1 ra1 phi1b outp vdd sg13_lv_pmos w=1u l=0.13u ng=1
XN2 rb1 phi1 cmc vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XP2 rb1 phi1b cmc vdd sg13_lv_pmos w=1u l=0.13u ng=1
XN3 ra2 phi1 outn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XP3 ra2 phi1b outn vdd sg13_lv_pmos w=1u l=0.13u ng=1
XN4 rb2 phi1 cmc vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XP4 rb2 phi1b cmc vdd sg13_lv_pmos w=1u l=0.13u ng=1

* phi2: both CR across (vcm, vbcm)
XN5 ra1 phi2 vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XP5 ra1 phi2b vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1
XN6 rb1 phi2 vbcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XP6 rb1 phi2b vbcm vdd sg13_lv_pmos w=1u l=0.13u ng=1
XN7 ra2 phi2 vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XP7 ra2 phi2b vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1
XN8 rb2 phi2 vbcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XP8 rb2 phi2b vbcm vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends cmfb
