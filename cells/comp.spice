* comp: AC-coupled StrongARM comparator
.subckt comp inp inn thp thn shp shn vcm sh smp smpb stb q qb valid vdd vss

* ---- local timing from smp --------------------------------------------------------------
* s0/s0b: gate reset; s1/s1b: track switches of all plates, two gates after s0 (the gates float
* before the input plates leave inp: bottom-plate sampling); e/eb: evaluate-plate switches.
XMI1n s0b smp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMI1p s0b smp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMI2n s0 s0b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMI2p s0 s0b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMI3n s1b s0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMI3p s1b s0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMI4n s1 s1b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMI4p s1 s1b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
* e = NOR(s0, s1): rises one gate after s1 falls, falls as soon as s0 rises (break before make)
XMN1b e s1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMN1c e s0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMN1p en1 s1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XMN1q e s0 en1 vdd sg13_lv_pmos w=8u l=0.13u ng=4
XMI5n eb e vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMI5p eb e vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
* shift plates: to shp/shn when e AND sh (cs), to vcm when s1 OR NOT sh (cv = NAND(s1b, sh))
XMA1n csb e csn1 vss sg13_lv_nmos w=4u l=0.13u ng=2
XMA2n csn1 sh vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMA1p csb e vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMA2p csb sh vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMI6n cs csb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMI6p cs csb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMB1n cv s1b cvn1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB2n cvn1 sh vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB1p cv s1b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMB2p cv sh vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMI7n cvb cv vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMI7p cvb cv vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* ---- gate reset to vdd --------------------------------------------------------------------
* vdd, not vcm: at ss (1.08 V, -20 C) a TG at 0.55 V has both devices below threshold. After the
* sample the input plates drop to vss, which takes the gates to about vdd - 0.33 V (0.74 V at ss,
* 1.00 V at ff): strong inversion for the pair, and never above vdd.
XMRp gp s0b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMRn gn s0b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* ---- plate switches -----------------------------------------------------------------------
* The gate charge, hence the trip point, is final only once every plate has settled (the plates
* couple through the floating gate): the switches that close at e settle in about 0.1 ns at ss.
* They also hold the plates while the strobe kicks the floating gates' common mode; the plates at
* thp/thn recover through unequal devices (PMOS at 0.8 V, NMOS at 0.3 V), which moved the trip
* point toward zero by 3.4 % with 2u/3u threshold switches at tt, 1 % with 8u/16u, and 0.4 % with
* the integration capacitors added (the integration phase is slower than the recovery).
* Track switches (s1, cv) have the whole track phase; the vcm ones are slow at ss but suffice.
* Input plates (100 fF): TG to inp while tracking, NMOS to vss after the sample.
XMTap1 ap s1 inp vss sg13_lv_nmos w=2u l=0.13u ng=2
XMTap2 ap s1b inp vdd sg13_lv_pmos w=2u l=0.13u ng=2
XMTan1 an s1 inn vss sg13_lv_nmos w=2u l=0.13u ng=2
XMTan2 an s1b inn vdd sg13_lv_pmos w=2u l=0.13u ng=2
XMEap ap e vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XMEan an e vss vss sg13_lv_nmos w=2u l=0.13u ng=2
* threshold plates (25 fF): vcm while tracking, thp/thn after the sample (0.8 V through the PMOS,
* 0.3 V through the NMOS)
XMTbp1 bp s1 vcm vss sg13_lv_nmos w=1u l=0.13u ng=1
XMTbp2 bp s1b vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMTbn1 bn s1 vcm vss sg13_lv_nmos w=1u l=0.13u ng=1
XMTbn2 bn s1b vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMEbp1 bp e thp vss sg13_lv_nmos w=8u l=0.13u ng=4
XMEbp2 bp eb thp vdd sg13_lv_pmos w=16u l=0.13u ng=8
XMEbn1 bn e thn vss sg13_lv_nmos w=8u l=0.13u ng=4
XMEbn2 bn eb thn vdd sg13_lv_pmos w=16u l=0.13u ng=8
* shift plates (12.5 fF): vcm unless shifted, shp/shn after the sample when sh = 1
XMTcp1 cp cv vcm vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMTcp2 cp cvb vcm vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMTcn1 cn cv vcm vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMTcn2 cn cvb vcm vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMEcp1 cp cs shp vss sg13_lv_nmos w=4u l=0.13u ng=2
XMEcp2 cp csb shp vdd sg13_lv_pmos w=8u l=0.13u ng=4
XMEcn1 cn cs shn vss sg13_lv_nmos w=4u l=0.13u ng=2
XMEcn2 cn csb shn vdd sg13_lv_pmos w=8u l=0.13u ng=4

* ---- capacitors: PLUS on the floating gate ------------------------------------------------
XCap1 gp ap cap_cmim w=2.835u l=2.835u
XCap2 gp ap cap_cmim w=2.835u l=2.835u
XCap3 gp ap cap_cmim w=2.835u l=2.835u
XCap4 gp ap cap_cmim w=2.835u l=2.835u
XCap5 gp ap cap_cmim w=2.835u l=2.835u
XCap6 gp ap cap_cmim w=2.835u l=2.835u
XCap7 gp ap cap_cmim w=2.835u l=2.835u
XCap8 gp ap cap_cmim w=2.835u l=2.835u
XCan1 gn an cap_cmim w=2.835u l=2.835u
XCan2 gn an cap_cmim w=2.835u l=2.835u
XCan3 gn an cap_cmim w=2.835u l=2.835u
XCan4 gn an cap_cmim w=2.835u l=2.835u
XCan5 gn an cap_cmim w=2.835u l=2.835u
XCan6 gn an cap_cmim w=2.835u l=2.835u
XCan7 gn an cap_cmim w=2.835u l=2.835u
XCan8 gn an cap_cmim w=2.835u l=2.835u
XCbp1 gp bp cap_cmim w=2.835u l=2.835u
XCbp2 gp bp cap_cmim w=2.835u l=2.835u
XCbn1 gn bn cap_cmim w=2.835u l=2.835u
XCbn2 gn bn cap_cmim w=2.835u l=2.835u
XCcp1 gp cp cap_cmim w=2.835u l=2.835u
XCcn1 gn cn cap_cmim w=2.835u l=2.835u
* wire loads: gate nets (11 units and the pair), plate nets (bottom plate to substrate, about 10 %)
XPgp gp vss cparasitic c=3f
XPgn gn vss cparasitic c=3f
XPap ap vss cparasitic c=10f
XPan an vss cparasitic c=10f
XPbp bp vss cparasitic c=3f
XPbn bn vss cparasitic c=3f
XPcp cp vss cparasitic c=2f
XPcn cn vss cparasitic c=2f

* ---- strobe buffer: sharp edge for the tail and the four reset devices ----------------------
XMS1n stbb stb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMS1p stbb stb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMS2n clk stbb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMS2p clk stbb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* ---- StrongARM ---------------------------------------------------------------------------
* input pair: W L = 2.4 um^2 each; a Vth step on it moves the trip point Ctot/Cin = 1.5 times as much
XM1 pp gp tail vss sg13_lv_nmos w=8u l=0.3u ng=4
XM2 pn gn tail vss sg13_lv_nmos w=8u l=0.3u ng=4
* tail: wide, so that the pair, not the tail, sets the integration current
XM0 tail clk vss vss sg13_lv_nmos w=6u l=0.13u ng=3
* cross-coupled NMOS (sources at pp/pn) and PMOS; x is the gp side, y the gn side.
* A Vth step on the NMOS pair moved the trip point 1.2 to 1.4 times as much (tt, before the
* integration capacitors), nearly as much as one on the input pair: they are large too.
* A step on the PMOS pair moved it ten times less.
XM3 x y pp vss sg13_lv_nmos w=4u l=0.2u ng=2
XM4 y x pn vss sg13_lv_nmos w=4u l=0.2u ng=2
XM5 x y vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1
XM6 y x vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1
* integration capacitors on pp/pn, 4 units (50 fF) each: the pair's current integrates on them
* until the NMOS pair turns on, 100 ps at tt instead of 50 ps without them; the longer
* integration lowers the input stage's noise and took the offset sigma from 9.2 to 7.2 mV
* (30 samples, tt). They cost 2 x 50 fF x vdd^2 a decision, 0.5 uW at tt.
XCip1 pp vss cap_cmim w=2.835u l=2.835u
XCip2 pp vss cap_cmim w=2.835u l=2.835u
XCip3 pp vss cap_cmim w=2.835u l=2.835u
XCip4 pp vss cap_cmim w=2.835u l=2.835u
XCin1 pn vss cap_cmim w=2.835u l=2.835u
XCin2 pn vss cap_cmim w=2.835u l=2.835u
XCin3 pn vss cap_cmim w=2.835u l=2.835u
XCin4 pn vss cap_cmim w=2.835u l=2.835u
* reset devices (x, y reset within 0.4 ns at ss)
XM7 x clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM8 y clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM9 pp clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XM10 pn clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1

* ---- output: low-threshold inverters (strong NMOS), NOR SR latch, valid --------------------
* na high when x is low (gp won: input below the trip point); nb high when y is low (above it).
XMO1n na x vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMO1p na x vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMO2n nb y vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMO2p nb y vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* NOR SR latch: nb sets (lq high), na resets; both low through reset and integration: holds
XML1a lq na vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XML1b lq lqb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XML1p l1 na vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XML1q lq lqb l1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XML2a lqb nb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XML2b lqb lq vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XML2p l2 nb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XML2q lqb lq l2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
* output buffers: q = NOT lqb, qb = NOT lq
XMQ1n q lqb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMQ1p q lqb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMQ2n qb lq vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMQ2p qb lq vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
* valid = (nb AND NOT na AND NOT qb) OR (na AND NOT nb AND NOT q): exactly one StrongARM output
* low, and the SR latch's last output to move (qb after a set, q after a reset) already there.
* Reset and integration (na = nb = 0) and a droop of both outputs (na = nb = 1) give valid = 0.
XMV1n xa na vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMV1p xa na vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMV2n xb nb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMV2p xb nb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMV3n nq q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMV3p nq q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMV4n nqb qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMV4p nqb qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* AOI33: vb = NOT(nb xa nqb + na xb nq)
XMX1 vb nb vx1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMX2 vx1 xa vx2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMX3 vx2 nqb vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMX4 vb na vx3 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMX5 vx3 xb vx4 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMX6 vx4 nq vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMX7 vx5 nb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMX8 vx5 xa vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMX9 vx5 nqb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMX10 vb na vx5 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMX11 vb xb vx5 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMX12 vb nq vx5 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMV5n valid vb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMV5p valid vb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
.ends comp
