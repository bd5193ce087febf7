* clkgen: switch controls, comparator clocks and CMFB phases

* gate library
.subckt cg_inv a y vdd vss wn=0.3u wp=0.6u l=0.13u
XMp y a vdd vdd sg13_lv_pmos w={wp} l={l} ng=1
XMn y a vss vss sg13_lv_nmos w={wn} l={l} ng=1
.ends cg_inv

.subckt cg_nand2 a b y vdd vss wn=0.4u wp=0.6u
XMpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMna y a n1 vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMnb n1 b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends cg_nand2

.subckt cg_nor2 a b y vdd vss wn=0.3u wp=1.0u
XMpa p1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMpb y b p1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMna y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMnb y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends cg_nor2

.subckt cg_nor3 a b c y vdd vss wn=0.3u wp=1.4u
XMpa p1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMpb p2 b p1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMpc y c p2 vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMna y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMnb y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMnc y c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends cg_nor3

* y = NOT(a1 AND a2 OR b)
.subckt cg_aoi21 a1 a2 b y vdd vss wn=0.5u wp=1.2u
XMpa1 p1 a1 vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMpa2 p1 a2 vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMpb y b p1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMna1 y a1 n1 vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMna2 n1 a2 vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMnb y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends cg_aoi21

* y = NOT(a1 AND a2 OR b1 AND b2)
.subckt cg_aoi22 a1 a2 b1 b2 y vdd vss wn=0.4u wp=1.0u
XMpa1 p1 a1 vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMpa2 p1 a2 vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMpb1 y b1 p1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMpb2 y b2 p1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMna1 y a1 n1 vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMna2 n1 a2 vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMnb1 y b1 n2 vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMnb2 n2 b2 vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends cg_aoi22

* D latch, transparent while en is high (enb its complement); q follows d, qb = NOT q.
* Clocked inverter in, clocked inverter feedback: static, no ratioed fight.
.subckt cg_latch d en enb q qb vdd vss
XMp1 p1 d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMp2 m enb p1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMn2 m en n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMn1 n1 d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMp3 p2 q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMp4 m en p2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMn4 m enb n2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMn3 n2 q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xq m q vdd vss cg_inv wn=0.5u wp=1.0u
Xqb q qb vdd vss cg_inv wn=0.5u wp=1.0u
.ends cg_latch

* Output pair: x drives the switch NMOS, xb = NOT x its PMOS (one inverter later).
.subckt cg_pair x xb vdd vss
Xi x xb vdd vss cg_inv wn=0.5u wp=1.0u
.ends cg_pair

* Strong pair for a wide switch (a high closes it): x on about 150 fF of NMOS gates, xb on about
* 300 fF of PMOS gates, each one or two stages from a so that both edges stay near 0.1 ns.
.subckt cg_drive a x xb vdd vss
Xi a ab vdd vss cg_inv wn=0.8u wp=1.6u
Xb a xb vdd vss cg_inv wn=4u wp=8u
Xn ab x vdd vss cg_inv wn=2.5u wp=5u
.ends cg_drive

.subckt clkgen clk ph in_sel dh dl vh vl
+ tA tAb sA sAb fA fAb vA vAb aA aAb pA pAb mA mAb zA zAb
+ tB tBb sB sBb fB fBb aB aBb pB pBb mB mBb zB zBb
+ rst rstb cvin cvinb cout coutb smp smpb stb phi1 phi1b phi2 phi2b vdd vss
+ clrA clrAb clrB clrBb

* Order after the rising clk edge (tt): tX opens 0.42 ns after it, smp falls 0.07 ns before tX;
* T1 the sampling set's bottom plates, vin and the bus open; T2 the amplifying set is released;
* T3 rst closes and the released set is cleared; T4 strobe, ph and in_sel latches open; T6 rst
* opens and the clear ends; T7 the flip, and pX/mX/zX 0.4 ns after both valid. A window is
* AND(early tap, NOT late tap): after a falling clk edge the early tap falls first, so no window
* glitches at mid-cycle. The latched ph and in_sel (phl, c0) change only while every switch they
* steer is held open by a window.

* ---- delay line from clk: taps T1..T4 (inverter pairs), T6 (RC), T7
Xc1 clk c1 vdd vss cg_inv wn=0.3u wp=0.6u
Xc2 c1 ck vdd vss cg_inv wn=0.3u wp=0.6u
Xd1a ck d1 vdd vss cg_inv wn=0.15u wp=0.3u               ; T1: bottom plates ~0.3 ns after the top plates
Xd1b d1 t1 vdd vss cg_inv wn=0.15u wp=0.3u
Xd2a t1 t1b vdd vss cg_inv wn=0.15u wp=0.3u l=0.4u      ; long L: ~0.13 ns a stage
Xd2b t1b t2 vdd vss cg_inv wn=0.15u wp=0.3u l=0.4u
Xd3a t2 d3a vdd vss cg_inv wn=0.15u wp=0.3u l=0.4u      ; T2 -> T3: release done before rst closes
Xd3b d3a d3b vdd vss cg_inv wn=0.15u wp=0.3u l=0.4u
Xd3c d3b d3c vdd vss cg_inv wn=0.15u wp=0.3u l=0.4u
Xd3d d3c d3d vdd vss cg_inv wn=0.15u wp=0.3u l=0.4u
Xd3e d3d d3e vdd vss cg_inv wn=0.15u wp=0.3u l=0.4u
Xd3f d3e t3 vdd vss cg_inv wn=0.15u wp=0.3u l=0.4u
Xd3g t3 t3b vdd vss cg_inv wn=0.15u wp=0.3u
Xd4a t3 d4a vdd vss cg_inv wn=0.15u wp=0.3u l=0.4u      ; T4: strobe, latches open
Xd4b d4a t4 vdd vss cg_inv wn=0.15u wp=0.3u l=0.4u
Xd4c t4 t4b vdd vss cg_inv wn=0.15u wp=0.3u
* The gap is one RC from T3: ~54 kohm rppd (206 squares) into 152 fF cap_cmim, tau ~8 ns,
* crossed by an inverter. rppd and cmim are each +-10 % over the corners, where
* an inverter chain of the same delay would move about 2x; few gates sit beside the RC. With
* them the gap is 6.1 ns at tt, -24 % at ff and +42 % at ss, where the crossing inverter's
* threshold rises above vdd/2.
Xrcd t3b rcd vdd vss cg_inv wn=0.6u wp=1.2u           ; strong next to 54 kohm
XR1 rcd rc vss rppd w=0.5e-6 l=103e-6
XC1 rc vss cap_cmim w=10e-6 l=10e-6
Xrcs rc t5n vdd vss cg_inv wn=0.15u wp=0.3u l=0.5u     ; slow ramp in: small and long, little crossover current
Xd5a t5n t6 vdd vss cg_inv wn=0.3u wp=0.6u            ; T6: rst opens
Xd6a t6 d6a vdd vss cg_inv wn=0.15u wp=0.3u l=0.4u      ; T6 -> T7: rst open before the flip
Xd6b d6a d6b vdd vss cg_inv wn=0.15u wp=0.3u l=0.4u
Xd6c d6b d6c vdd vss cg_inv wn=0.15u wp=0.3u l=0.4u
Xd6d d6c t7 vdd vss cg_inv wn=0.15u wp=0.3u l=0.4u
Xd7 t7 nf vdd vss cg_inv wn=0.3u wp=0.6u

* ---- windows: low (S2, S3) or high (G, LE) after the edge until the flip / gap end
XS2 t1 nf s2 vdd vss cg_nand2
XS2b s2 s2b vdd vss cg_inv
XS3 t2 nf s3 vdd vss cg_nand2
XS3b s3 s3b vdd vss cg_inv
XG t3b t6 g vdd vss cg_nor2                            ; rst window T3..T6
XLEb t4 t5n leb vdd vss cg_nand2                       ; latch window T4 .. RC crossing, inside the gap
XLE leb le vdd vss cg_inv

* ---- ph and in_sel latched mid-gap
Xlph ph le leb phl phlb vdd vss cg_latch
Xlc0 in_sel le leb c0 c0b vdd vss cg_latch
Xwp2 phl vss cparasitic c=5f
Xwp3 phlb vss cparasitic c=5f
Xwp4 c0 vss cparasitic c=5f

* ---- comparators: sample (smp falls at the edge) and strobe
Xsmp clk nf smp vdd vss cg_nand2 wn=0.8u wp=0.8u        ; one gate from clk
Xsmpb smp smpb vdd vss cg_inv wn=0.5u wp=1.0u
Xstx t1 t4b stx vdd vss cg_nand2                       ; low T1..T4
Xstb1 stx stxb vdd vss cg_inv
Xstb2 stxb stb vdd vss cg_inv wn=0.5u wp=1.0u

* ---- top plates: open straight from clk, three times the unit gate for sw's three tA gates a side
XtA clk nf phl tA vdd vss cg_aoi21 wn=1.5u wp=3.6u   ; A samples in even cycles (phl = 0)
XtAb tA tAb vdd vss cg_inv wn=1.5u wp=3u
XtB clk nf phlb tB vdd vss cg_aoi21 wn=1.5u wp=3.6u
XtBb tB tBb vdd vss cg_inv wn=1.5u wp=3u

* ---- bottom plates of the sampling set, vin switch, comparator bus (open at T1)
XsA s2b phl c0 sAx vdd vss cg_nor3                   ; sA, sB drive six 8u/16u gates a side
XsAd sAx sA sAb vdd vss cg_drive
XvA s2b phl c0b vA vdd vss cg_nor3                    ; only A sampling in cycle 0
XvAb vA vAb vdd vss cg_pair
XsB s2b phlb c0 sBx vdd vss cg_nor3
XsBd sBx sB sBb vdd vss cg_drive
Xcv s2b c0b cvin vdd vss cg_nor2
Xcvb cvin cvinb vdd vss cg_pair
Xco s2b c0 cout vdd vss cg_nor2
Xcob cout coutb vdd vss cg_pair

* ---- Cf bottom plates: sampling role opens at T1, amplifying role at T2; none in cycle 0
XfAx s2 phlb s3 phl fAx vdd vss cg_aoi22
XfA fAx c0 fA vdd vss cg_nor2
XfAb fA fAb vdd vss cg_pair
XfBx s2 phl s3 phlb fBx vdd vss cg_aoi22
XfB fBx c0 fB vdd vss cg_nor2
XfBb fB fBb vdd vss cg_pair

* ---- amplifying set: top plates to the summing node (after rst opens), none in cycle 0
XaA s3b phlb c0 aA vdd vss cg_nor3
XaAb aA aAb vdd vss cg_pair
XaB s3b phl c0 aB vdd vss cg_nor3
XaBb aB aBb vdd vss cg_pair

* ---- gap reset: the window, or all of cycle 0
* rst and rstb carry about 60 fF and 120 fF of gates (the 8u/16u summing-node short and three
* 8u/16u output shorts); weaker drivers let rst fall past the flip at ss
Xrg g c0 rgb vdd vss cg_nor2
Xri rgb rga vdd vss cg_inv
Xrd rga rst rstb vdd vss cg_drive

* ---- clear of the released set in the gap window (also in cycle 0, for set A)
* phl changes inside the gap, so the set that amplified is taken from ry, a copy of phl that
* is held from T2 to the flip; ry = 1: A amplified and is cleared, ry = 0: B.
Xlry phl s3 s3b ry ryb vdd vss cg_latch
XkA t3b t6 ryb kA vdd vss cg_nor3
XkAd kA clrA clrAb vdd vss cg_drive
XkB t3b t6 ry kB vdd vss cg_nor3
XkBd kB clrB clrBb vdd vss cg_drive

* ---- DAC: gated by both valid and by aX (so after rst has opened); valid path is longer
*      than the q path, so a q that settles with valid cannot glitch a DAC switch
* pX = qH, mX = NOT qL AND NOT qH, zX = qL AND NOT qH: mX also carries NOT qH so that pX and mX
* never close together
Xv1 vh vl vn vdd vss cg_nand2
Xv2 vn vv vdd vss cg_inv
Xdh dh dhb vdd vss cg_inv
Xdl dl dlb vdd vss cg_inv
XeA aA vv eAb vdd vss cg_nand2
XeB aB vv eBb vdd vss cg_nand2
XpA eAb dhb pA vdd vss cg_nor2
XpAb pA pAb vdd vss cg_pair
XmA eAb dh dl mA vdd vss cg_nor3
XmAb mA mAb vdd vss cg_pair
XzA eAb dh dlb zA vdd vss cg_nor3
XzAb zA zAb vdd vss cg_pair
XpB eBb dhb pB vdd vss cg_nor2
XpBb pB pBb vdd vss cg_pair
XmB eBb dh dl mB vdd vss cg_nor3
XmBb mB mBb vdd vss cg_pair
XzB eBb dh dlb zB vdd vss cg_nor3
XzBb zB zBb vdd vss cg_pair

* ---- CMFB phases from T1 (clk ~0.3 ns late, so they move after the sample instant):
*      cross-coupled NORs, each fed back from its complement output (both devices off)
Xq1 t1 t1n vdd vss cg_inv
Xph1 t1n p2d phi1 vdd vss cg_nor2                       ; phi1: clk high
Xph1b phi1 phi1b vdd vss cg_pair
Xp1d1 phi1b p1d1 vdd vss cg_inv                        ; three inverters: ~0.3 ns non-overlap
Xp1d2 p1d1 p1d2 vdd vss cg_inv l=0.4u
Xp1d p1d2 p1d vdd vss cg_inv
Xph2 t1 p1d phi2 vdd vss cg_nor2                        ; phi2: clk low
Xph2b phi2 phi2b vdd vss cg_pair
Xp2d1 phi2b p2d1 vdd vss cg_inv
Xp2d2 p2d1 p2d2 vdd vss cg_inv l=0.4u
Xp2d p2d2 p2d vdd vss cg_inv
.ends clkgen
