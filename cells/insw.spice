* insw: vin sampling switch of set A
.subckt insw vinp vinn csAp csAn cfAp cfAn vA vAb vdd vss

* gate drivers, two stages from each control
* ~0.5 pF of switch gates on gn and on gp; 8u/16u keeps each edge near 0.2 ns at ss
XNa1 na vA vss vss sg13_lv_nmos w=1u l=0.13u
XPa1 na vA vdd vdd sg13_lv_pmos w=2u l=0.13u
XNa2 gn na vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XPa2 gn na vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2
XNb1 nb vAb vss vss sg13_lv_nmos w=1u l=0.13u
XPb1 nb vAb vdd vdd sg13_lv_pmos w=2u l=0.13u
XNb2 gp nb vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XPb2 gp nb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2

* switches, one per bottom plate
* 64u NMOS: 8x the old gate's NMOS, for THD below -70 dBc at ss near fs/2
* 64u PMOS: the top of the range only; wider adds junction load and no linearity at ss
* fingers of 8u (NMOS) and 16u (PMOS): single fingers much wider read far weaker in the kit model
XNsp csAp gn vinp vss sg13_lv_nmos w=64u l=0.13u ng=8
XPsp csAp gp vinp vdd sg13_lv_pmos w=64u l=0.13u ng=4
XNfp cfAp gn vinp vss sg13_lv_nmos w=64u l=0.13u ng=8
XPfp cfAp gp vinp vdd sg13_lv_pmos w=64u l=0.13u ng=4
XNsn csAn gn vinn vss sg13_lv_nmos w=64u l=0.13u ng=8
XPsn csAn gp vinn vdd sg13_lv_pmos w=64u l=0.13u ng=4
XNfn cfAn gn vinn vss sg13_lv_nmos w=64u l=0.13u ng=8
XPfn cfAn gp vinn vdd sg13_lv_pmos w=64u l=0.13u ng=4
.ends insw
