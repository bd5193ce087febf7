* sw: every switch of the MDAC
.subckt sw tAp tAn csAp csAn cfAp cfAn tBp tBn csBp csBn cfBp cfBn
+ sump sumn outp outn vinp vinn cbp cbn refp refn vcm vcmi
+ tA tAb sA sAb fA fAb aA aAb pA pAb mA mAb zA zAb
+ tB tBb sB sBb fB fBb aB aBb pB pBb mB mBb zB zBb
+ rst rstb cvin cvinb cout coutb vdd vss
+ clrA clrAb clrB clrBb

* Transmission gates: NMOS gate on the control, PMOS gate on its complement, bulks on vss and vdd.
* A mid-rail signal at ss (1.08 V, -20 C) leaves both devices near threshold: 75 kOhm for a 1u/2u
* gate at 0.55 V against 3.1 kOhm at 0.3 V and 0.8 V. Widths follow the level each switch passes.

* ---- set A ----
* tA: top plates to vcmi while A samples (the sample instant is its opening edge); vcmi level,
* where the PMOS carries most of the current at ss. Three unit gates a side: with one, the held
* sample lagged vin by 26 ns at ss, which the comparators do not see, and the sine calibration read
* the slope-dependent shift of D1's decision points as gain (design notes, settling at ss)
XNtAp1 tAp tA vcmi vss sg13_lv_nmos w=4u l=0.13u
XNtAp2 tAp tA vcmi vss sg13_lv_nmos w=4u l=0.13u
XNtAp3 tAp tA vcmi vss sg13_lv_nmos w=4u l=0.13u
XPtAp1 tAp tAb vcmi vdd sg13_lv_pmos w=8u l=0.13u
XPtAp2 tAp tAb vcmi vdd sg13_lv_pmos w=8u l=0.13u
XPtAp3 tAp tAb vcmi vdd sg13_lv_pmos w=8u l=0.13u
XNtAn1 tAn tA vcmi vss sg13_lv_nmos w=4u l=0.13u
XNtAn2 tAn tA vcmi vss sg13_lv_nmos w=4u l=0.13u
XNtAn3 tAn tA vcmi vss sg13_lv_nmos w=4u l=0.13u
XPtAn1 tAn tAb vcmi vdd sg13_lv_pmos w=8u l=0.13u
XPtAn2 tAn tAb vcmi vdd sg13_lv_pmos w=8u l=0.13u
XPtAn3 tAn tAb vcmi vdd sg13_lv_pmos w=8u l=0.13u
* aA: top plates to the summing node while A amplifies
XNaAp tAp aA sump vss sg13_lv_nmos w=4u l=0.13u
XPaAp tAp aAb sump vdd sg13_lv_pmos w=8u l=0.13u
XNaAn tAn aA sumn vss sg13_lv_nmos w=4u l=0.13u
XPaAn tAn aAb sumn vdd sg13_lv_pmos w=8u l=0.13u
* sA: Cs bottom plates track the output (cycles 2..12). At 0.55 V and ss one 8u/16u gate is
* 5.4 kOhm (its PMOS alone 37 kOhm), so six a side, 48u/96u, for 0.94 kOhm
XNsAp1 csAp sA outp vss sg13_lv_nmos w=8u l=0.13u
XPsAp1 csAp sAb outp vdd sg13_lv_pmos w=16u l=0.13u
XNsAp2 csAp sA outp vss sg13_lv_nmos w=8u l=0.13u
XPsAp2 csAp sAb outp vdd sg13_lv_pmos w=16u l=0.13u
XNsAp3 csAp sA outp vss sg13_lv_nmos w=8u l=0.13u
XPsAp3 csAp sAb outp vdd sg13_lv_pmos w=16u l=0.13u
XNsAp4 csAp sA outp vss sg13_lv_nmos w=8u l=0.13u
XPsAp4 csAp sAb outp vdd sg13_lv_pmos w=16u l=0.13u
XNsAp5 csAp sA outp vss sg13_lv_nmos w=8u l=0.13u
XPsAp5 csAp sAb outp vdd sg13_lv_pmos w=16u l=0.13u
XNsAp6 csAp sA outp vss sg13_lv_nmos w=8u l=0.13u
XPsAp6 csAp sAb outp vdd sg13_lv_pmos w=16u l=0.13u
XNsAn1 csAn sA outn vss sg13_lv_nmos w=8u l=0.13u
XPsAn1 csAn sAb outn vdd sg13_lv_pmos w=16u l=0.13u
XNsAn2 csAn sA outn vss sg13_lv_nmos w=8u l=0.13u
XPsAn2 csAn sAb outn vdd sg13_lv_pmos w=16u l=0.13u
XNsAn3 csAn sA outn vss sg13_lv_nmos w=8u l=0.13u
XPsAn3 csAn sAb outn vdd sg13_lv_pmos w=16u l=0.13u
XNsAn4 csAn sA outn vss sg13_lv_nmos w=8u l=0.13u
XPsAn4 csAn sAb outn vdd sg13_lv_pmos w=16u l=0.13u
XNsAn5 csAn sA outn vss sg13_lv_nmos w=8u l=0.13u
XPsAn5 csAn sAb outn vdd sg13_lv_pmos w=16u l=0.13u
XNsAn6 csAn sA outn vss sg13_lv_nmos w=8u l=0.13u
XPsAn6 csAn sAb outn vdd sg13_lv_pmos w=16u l=0.13u
* fA: Cf bottom plates to the output (tracking, and the flip while amplifying)
XNfAp cfAp fA outp vss sg13_lv_nmos w=8u l=0.13u
XPfAp cfAp fAb outp vdd sg13_lv_pmos w=16u l=0.13u
XNfAn cfAn fA outn vss sg13_lv_nmos w=8u l=0.13u
XPfAn cfAn fAb outn vdd sg13_lv_pmos w=16u l=0.13u
* DAC of A: k = +1 (pA): Cs+ to refp, Cs- to refn; k = -1 (mA): Cs+ to refn, Cs- to refp;
* one device fully on at 0.3 V or 0.8 V, so 2u/4u
XNpAp csAp pA refp vss sg13_lv_nmos w=2u l=0.13u
XPpAp csAp pAb refp vdd sg13_lv_pmos w=4u l=0.13u
XNpAn csAn pA refn vss sg13_lv_nmos w=2u l=0.13u
XPpAn csAn pAb refn vdd sg13_lv_pmos w=4u l=0.13u
XNmAp csAp mA refn vss sg13_lv_nmos w=2u l=0.13u
XPmAp csAp mAb refn vdd sg13_lv_pmos w=4u l=0.13u
XNmAn csAn mA refp vss sg13_lv_nmos w=2u l=0.13u
XPmAn csAn mAb refp vdd sg13_lv_pmos w=4u l=0.13u
* k = 0 (zA): both Cs to vcm, mid-rail: large gate
XNzAp csAp zA vcm vss sg13_lv_nmos w=8u l=0.13u
XPzAp csAp zAb vcm vdd sg13_lv_pmos w=16u l=0.13u
XNzAn csAn zA vcm vss sg13_lv_nmos w=8u l=0.13u
XPzAn csAn zAb vcm vdd sg13_lv_pmos w=16u l=0.13u
* clrA: in the gap before A samples, its plates are shorted side to side, so that no charge of its
* last amplification is left for the amplifier to remove. The nodes settle at mid-rail, where these
* gates are weakest at ss. Top plates 12u/24u (the top short loads the summing node while A
* amplifies, 28 fF), bottom plates 24u/48u (on the output or the references): 0.2 % of the set's
* voltage is left after 8 ns at ss.
XNkAt1 tAp clrA tAn vss sg13_lv_nmos w=8u l=0.13u
XPkAt1 tAp clrAb tAn vdd sg13_lv_pmos w=16u l=0.13u
XNkAt2 tAp clrA tAn vss sg13_lv_nmos w=4u l=0.13u
XPkAt2 tAp clrAb tAn vdd sg13_lv_pmos w=8u l=0.13u
XNkAs1 csAp clrA csAn vss sg13_lv_nmos w=8u l=0.13u
XPkAs1 csAp clrAb csAn vdd sg13_lv_pmos w=16u l=0.13u
XNkAs2 csAp clrA csAn vss sg13_lv_nmos w=8u l=0.13u
XPkAs2 csAp clrAb csAn vdd sg13_lv_pmos w=16u l=0.13u
XNkAs3 csAp clrA csAn vss sg13_lv_nmos w=8u l=0.13u
XPkAs3 csAp clrAb csAn vdd sg13_lv_pmos w=16u l=0.13u
XNkAf1 cfAp clrA cfAn vss sg13_lv_nmos w=8u l=0.13u
XPkAf1 cfAp clrAb cfAn vdd sg13_lv_pmos w=16u l=0.13u
XNkAf2 cfAp clrA cfAn vss sg13_lv_nmos w=8u l=0.13u
XPkAf2 cfAp clrAb cfAn vdd sg13_lv_pmos w=16u l=0.13u
XNkAf3 cfAp clrA cfAn vss sg13_lv_nmos w=8u l=0.13u
XPkAf3 cfAp clrAb cfAn vdd sg13_lv_pmos w=16u l=0.13u

* ---- set B (mirrors A; B never samples vin) ----
XNtBp1 tBp tB vcmi vss sg13_lv_nmos w=4u l=0.13u
XNtBp2 tBp tB vcmi vss sg13_lv_nmos w=4u l=0.13u
XNtBp3 tBp tB vcmi vss sg13_lv_nmos w=4u l=0.13u
XPtBp1 tBp tBb vcmi vdd sg13_lv_pmos w=8u l=0.13u
XPtBp2 tBp tBb vcmi vdd sg13_lv_pmos w=8u l=0.13u
XPtBp3 tBp tBb vcmi vdd sg13_lv_pmos w=8u l=0.13u
XNtBn1 tBn tB vcmi vss sg13_lv_nmos w=4u l=0.13u
XNtBn2 tBn tB vcmi vss sg13_lv_nmos w=4u l=0.13u
XNtBn3 tBn tB vcmi vss sg13_lv_nmos w=4u l=0.13u
XPtBn1 tBn tBb vcmi vdd sg13_lv_pmos w=8u l=0.13u
XPtBn2 tBn tBb vcmi vdd sg13_lv_pmos w=8u l=0.13u
XPtBn3 tBn tBb vcmi vdd sg13_lv_pmos w=8u l=0.13u
XNaBp tBp aB sump vss sg13_lv_nmos w=4u l=0.13u
XPaBp tBp aBb sump vdd sg13_lv_pmos w=8u l=0.13u
XNaBn tBn aB sumn vss sg13_lv_nmos w=4u l=0.13u
XPaBn tBn aBb sumn vdd sg13_lv_pmos w=8u l=0.13u
XNsBp1 csBp sB outp vss sg13_lv_nmos w=8u l=0.13u
XPsBp1 csBp sBb outp vdd sg13_lv_pmos w=16u l=0.13u
XNsBp2 csBp sB outp vss sg13_lv_nmos w=8u l=0.13u
XPsBp2 csBp sBb outp vdd sg13_lv_pmos w=16u l=0.13u
XNsBp3 csBp sB outp vss sg13_lv_nmos w=8u l=0.13u
XPsBp3 csBp sBb outp vdd sg13_lv_pmos w=16u l=0.13u
XNsBp4 csBp sB outp vss sg13_lv_nmos w=8u l=0.13u
XPsBp4 csBp sBb outp vdd sg13_lv_pmos w=16u l=0.13u
XNsBp5 csBp sB outp vss sg13_lv_nmos w=8u l=0.13u
XPsBp5 csBp sBb outp vdd sg13_lv_pmos w=16u l=0.13u
XNsBp6 csBp sB outp vss sg13_lv_nmos w=8u l=0.13u
XPsBp6 csBp sBb outp vdd sg13_lv_pmos w=16u l=0.13u
XNsBn1 csBn sB outn vss sg13_lv_nmos w=8u l=0.13u
XPsBn1 csBn sBb outn vdd sg13_lv_pmos w=16u l=0.13u
XNsBn2 csBn sB outn vss sg13_lv_nmos w=8u l=0.13u
XPsBn2 csBn sBb outn vdd sg13_lv_pmos w=16u l=0.13u
XNsBn3 csBn sB outn vss sg13_lv_nmos w=8u l=0.13u
XPsBn3 csBn sBb outn vdd sg13_lv_pmos w=16u l=0.13u
XNsBn4 csBn sB outn vss sg13_lv_nmos w=8u l=0.13u
XPsBn4 csBn sBb outn vdd sg13_lv_pmos w=16u l=0.13u
XNsBn5 csBn sB outn vss sg13_lv_nmos w=8u l=0.13u
XPsBn5 csBn sBb outn vdd sg13_lv_pmos w=16u l=0.13u
XNsBn6 csBn sB outn vss sg13_lv_nmos w=8u l=0.13u
XPsBn6 csBn sBb outn vdd sg13_lv_pmos w=16u l=0.13u
XNfBp cfBp fB outp vss sg13_lv_nmos w=8u l=0.13u
XPfBp cfBp fBb outp vdd sg13_lv_pmos w=16u l=0.13u
XNfBn cfBn fB outn vss sg13_lv_nmos w=8u l=0.13u
XPfBn cfBn fBb outn vdd sg13_lv_pmos w=16u l=0.13u
XNpBp csBp pB refp vss sg13_lv_nmos w=2u l=0.13u
XPpBp csBp pBb refp vdd sg13_lv_pmos w=4u l=0.13u
XNpBn csBn pB refn vss sg13_lv_nmos w=2u l=0.13u
XPpBn csBn pBb refn vdd sg13_lv_pmos w=4u l=0.13u
XNmBp csBp mB refn vss sg13_lv_nmos w=2u l=0.13u
XPmBp csBp mBb refn vdd sg13_lv_pmos w=4u l=0.13u
XNmBn csBn mB refp vss sg13_lv_nmos w=2u l=0.13u
XPmBn csBn mBb refp vdd sg13_lv_pmos w=4u l=0.13u
XNzBp csBp zB vcm vss sg13_lv_nmos w=8u l=0.13u
XPzBp csBp zBb vcm vdd sg13_lv_pmos w=16u l=0.13u
XNzBn csBn zB vcm vss sg13_lv_nmos w=8u l=0.13u
XPzBn csBn zBb vcm vdd sg13_lv_pmos w=16u l=0.13u
XNkBt1 tBp clrB tBn vss sg13_lv_nmos w=8u l=0.13u
XPkBt1 tBp clrBb tBn vdd sg13_lv_pmos w=16u l=0.13u
XNkBt2 tBp clrB tBn vss sg13_lv_nmos w=4u l=0.13u
XPkBt2 tBp clrBb tBn vdd sg13_lv_pmos w=8u l=0.13u
XNkBs1 csBp clrB csBn vss sg13_lv_nmos w=8u l=0.13u
XPkBs1 csBp clrBb csBn vdd sg13_lv_pmos w=16u l=0.13u
XNkBs2 csBp clrB csBn vss sg13_lv_nmos w=8u l=0.13u
XPkBs2 csBp clrBb csBn vdd sg13_lv_pmos w=16u l=0.13u
XNkBs3 csBp clrB csBn vss sg13_lv_nmos w=8u l=0.13u
XPkBs3 csBp clrBb csBn vdd sg13_lv_pmos w=16u l=0.13u
XNkBf1 cfBp clrB cfBn vss sg13_lv_nmos w=8u l=0.13u
XPkBf1 cfBp clrBb cfBn vdd sg13_lv_pmos w=16u l=0.13u
XNkBf2 cfBp clrB cfBn vss sg13_lv_nmos w=8u l=0.13u
XPkBf2 cfBp clrBb cfBn vdd sg13_lv_pmos w=16u l=0.13u
XNkBf3 cfBp clrB cfBn vss sg13_lv_nmos w=8u l=0.13u
XPkBf3 cfBp clrBb cfBn vdd sg13_lv_pmos w=16u l=0.13u

* ---- amplifier reset in every gap and through cycle 0 ----
* summing nodes to vcmi (common mode), and to each other: the side-to-side short halves the
* resistance the difference sees for the same load on each summing node. The short is 8u/16u,
* since 4u/8u left the difference a 3 ns decay in the 8.7 ns gap at ss on the extracted wiring;
* each 4u of short adds about 9 fF to each summing node
XNrsp sump rst vcmi vss sg13_lv_nmos w=2u l=0.13u
XPrsp sump rstb vcmi vdd sg13_lv_pmos w=4u l=0.13u
XNrsn sumn rst vcmi vss sg13_lv_nmos w=2u l=0.13u
XPrsn sumn rstb vcmi vdd sg13_lv_pmos w=4u l=0.13u
XNrd sump rst sumn vss sg13_lv_nmos w=8u l=0.13u
XPrd sump rstb sumn vdd sg13_lv_pmos w=16u l=0.13u
* outputs shorted together: three 8u/16u gates (1.8 kOhm at ss) for about 0.85 pF a side with
* the sA and sB gates and their wiring; one gate left the output difference a 2.6 ns decay in
* the gap at ss
XNro1 outp rst outn vss sg13_lv_nmos w=8u l=0.13u
XPro1 outp rstb outn vdd sg13_lv_pmos w=16u l=0.13u
XNro2 outp rst outn vss sg13_lv_nmos w=8u l=0.13u
XPro2 outp rstb outn vdd sg13_lv_pmos w=16u l=0.13u
XNro3 outp rst outn vss sg13_lv_nmos w=8u l=0.13u
XPro3 outp rstb outn vdd sg13_lv_pmos w=16u l=0.13u

* ---- comparator bus: vin in cycle 0, the output otherwise (0.2 pF of comparator input a side) ----
XNcvp cbp cvin vinp vss sg13_lv_nmos w=2u l=0.13u
XPcvp cbp cvinb vinp vdd sg13_lv_pmos w=4u l=0.13u
XNcvn cbn cvin vinn vss sg13_lv_nmos w=2u l=0.13u
XPcvn cbn cvinb vinn vdd sg13_lv_pmos w=4u l=0.13u
XNcop cbp cout outp vss sg13_lv_nmos w=2u l=0.13u
XPcop cbp coutb outp vdd sg13_lv_pmos w=4u l=0.13u
XNcon cbn cout outn vss sg13_lv_nmos w=2u l=0.13u
XPcon cbn coutb outn vdd sg13_lv_pmos w=4u l=0.13u
.ends sw
