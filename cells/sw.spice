* sw — every switch of the MDAC: CMOS transmission gates (NMOS gate on the control, PMOS gate on its
* complement; NMOS bulk vss, PMOS bulk vdd). Ports and controls as in doc/phases.md.
*
* Sizing, from the switch's on-resistance at ss (1.08 V, -20 C), where a mid-rail (0.55 V) signal
* leaves both devices near threshold: a 1u/2u gate (L = 0.13 um) measured 75 kOhm at 0.55 V,
* 3.1 kOhm at 0.3 V and 0.8 V, and 4.7 kOhm at tt, 1.6 kOhm at ff at 0.55 V (DC operating points).
*  - signal switches at mid-rail with 1 pF behind them (bottom plates to the output, to vin, Cs to
*    vcm, the output short): 8u/16u, about 9 kOhm at ss and 0.6 kOhm at tt, so that the sampling
*    network (tau <= 20 ns at ss with 2 pF) stays faster than the amplifier (tau ~ 30 ns);
*  - switches at vcmi (~0.65 V; top plates, summing node): 4u/8u, the PMOS carrying most of the
*    current at ss (about 3 kOhm); kept small for the summing node's parasitic (beta);
*  - DAC switches to refp (0.8 V) or refn (0.3 V), where one device is fully on: 2u/4u;
*  - comparator bus (0.2 pF of comparator input a side): 2u/4u.
.subckt sw tAp tAn csAp csAn cfAp cfAn tBp tBn csBp csBn cfBp cfBn
+ sump sumn outp outn vinp vinn cbp cbn refp refn vcm vcmi
+ tA tAb sA sAb fA fAb vA vAb aA aAb pA pAb mA mAb zA zAb
+ tB tBb sB sBb fB fBb aB aBb pB pBb mB mBb zB zBb
+ rst rstb cvin cvinb cout coutb vdd vss

* ---- set A ----
* tA: top plates to vcmi while A samples (the sample instant is its opening edge)
XNtAp tAp tA vcmi vss sg13_lv_nmos w=4u l=0.13u
XPtAp tAp tAb vcmi vdd sg13_lv_pmos w=8u l=0.13u
XNtAn tAn tA vcmi vss sg13_lv_nmos w=4u l=0.13u
XPtAn tAn tAb vcmi vdd sg13_lv_pmos w=8u l=0.13u
* aA: top plates to the summing node while A amplifies
XNaAp tAp aA sump vss sg13_lv_nmos w=4u l=0.13u
XPaAp tAp aAb sump vdd sg13_lv_pmos w=8u l=0.13u
XNaAn tAn aA sumn vss sg13_lv_nmos w=4u l=0.13u
XPaAn tAn aAb sumn vdd sg13_lv_pmos w=8u l=0.13u
* sA: Cs bottom plates track the output (cycles 2..12)
XNsAp csAp sA outp vss sg13_lv_nmos w=8u l=0.13u
XPsAp csAp sAb outp vdd sg13_lv_pmos w=16u l=0.13u
XNsAn csAn sA outn vss sg13_lv_nmos w=8u l=0.13u
XPsAn csAn sAb outn vdd sg13_lv_pmos w=16u l=0.13u
* fA: Cf bottom plates to the output (tracking, and the flip while amplifying)
XNfAp cfAp fA outp vss sg13_lv_nmos w=8u l=0.13u
XPfAp cfAp fAb outp vdd sg13_lv_pmos w=16u l=0.13u
XNfAn cfAn fA outn vss sg13_lv_nmos w=8u l=0.13u
XPfAn cfAn fAb outn vdd sg13_lv_pmos w=16u l=0.13u
* vA: both bottom plates of A to vin in cycle 0
XNvAsp csAp vA vinp vss sg13_lv_nmos w=8u l=0.13u
XPvAsp csAp vAb vinp vdd sg13_lv_pmos w=16u l=0.13u
XNvAfp cfAp vA vinp vss sg13_lv_nmos w=8u l=0.13u
XPvAfp cfAp vAb vinp vdd sg13_lv_pmos w=16u l=0.13u
XNvAsn csAn vA vinn vss sg13_lv_nmos w=8u l=0.13u
XPvAsn csAn vAb vinn vdd sg13_lv_pmos w=16u l=0.13u
XNvAfn cfAn vA vinn vss sg13_lv_nmos w=8u l=0.13u
XPvAfn cfAn vAb vinn vdd sg13_lv_pmos w=16u l=0.13u
* DAC of A: k = +1 (pA): Cs+ to refp, Cs- to refn; k = -1 (mA): Cs+ to refn, Cs- to refp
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

* ---- set B (mirrors A; B never samples vin) ----
XNtBp tBp tB vcmi vss sg13_lv_nmos w=4u l=0.13u
XPtBp tBp tBb vcmi vdd sg13_lv_pmos w=8u l=0.13u
XNtBn tBn tB vcmi vss sg13_lv_nmos w=4u l=0.13u
XPtBn tBn tBb vcmi vdd sg13_lv_pmos w=8u l=0.13u
XNaBp tBp aB sump vss sg13_lv_nmos w=4u l=0.13u
XPaBp tBp aBb sump vdd sg13_lv_pmos w=8u l=0.13u
XNaBn tBn aB sumn vss sg13_lv_nmos w=4u l=0.13u
XPaBn tBn aBb sumn vdd sg13_lv_pmos w=8u l=0.13u
XNsBp csBp sB outp vss sg13_lv_nmos w=8u l=0.13u
XPsBp csBp sBb outp vdd sg13_lv_pmos w=16u l=0.13u
XNsBn csBn sB outn vss sg13_lv_nmos w=8u l=0.13u
XPsBn csBn sBb outn vdd sg13_lv_pmos w=16u l=0.13u
XNfBp cfBp fB outp vss sg13_lv_nmos w=8u l=0.13u
XPfBp cfBp fBb outp vdd sg13_lv_pmos w=16u l=0.13u
XNfBn cfBn fB outn vss sg13_lv_nmos w=8u l=0.13u
XPfBn cfBn fBb outn vdd sg13_lv_pmos w=16u l=0.13u
* B's copy of A's vin switches, always off (gates at vss/vdd), so that both sets' bottom plates
* carry the same junction load and the set-to-set gain stays matched
XNvBsp csBp vss vinp vss sg13_lv_nmos w=8u l=0.13u
XPvBsp csBp vdd vinp vdd sg13_lv_pmos w=16u l=0.13u
XNvBfp cfBp vss vinp vss sg13_lv_nmos w=8u l=0.13u
XPvBfp cfBp vdd vinp vdd sg13_lv_pmos w=16u l=0.13u
XNvBsn csBn vss vinn vss sg13_lv_nmos w=8u l=0.13u
XPvBsn csBn vdd vinn vdd sg13_lv_pmos w=16u l=0.13u
XNvBfn cfBn vss vinn vss sg13_lv_nmos w=8u l=0.13u
XPvBfn cfBn vdd vinn vdd sg13_lv_pmos w=16u l=0.13u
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

* ---- amplifier reset in every gap and through cycle 0 ----
* summing nodes to vcmi (vcmi level: PMOS carries it at ss)
XNrsp sump rst vcmi vss sg13_lv_nmos w=2u l=0.13u
XPrsp sump rstb vcmi vdd sg13_lv_pmos w=4u l=0.13u
XNrsn sumn rst vcmi vss sg13_lv_nmos w=2u l=0.13u
XPrsn sumn rstb vcmi vdd sg13_lv_pmos w=4u l=0.13u
* outputs shorted together (mid-rail, ~0.3 pF on the outputs while the sets are released)
XNro outp rst outn vss sg13_lv_nmos w=8u l=0.13u
XPro outp rstb outn vdd sg13_lv_pmos w=16u l=0.13u

* ---- comparator bus: vin in cycle 0, the output otherwise ----
XNcvp cbp cvin vinp vss sg13_lv_nmos w=2u l=0.13u
XPcvp cbp cvinb vinp vdd sg13_lv_pmos w=4u l=0.13u
XNcvn cbn cvin vinn vss sg13_lv_nmos w=2u l=0.13u
XPcvn cbn cvinb vinn vdd sg13_lv_pmos w=4u l=0.13u
XNcop cbp cout outp vss sg13_lv_nmos w=2u l=0.13u
XPcop cbp coutb outp vdd sg13_lv_pmos w=4u l=0.13u
XNcon cbn cout outn vss sg13_lv_nmos w=2u l=0.13u
XPcon cbn coutb outn vdd sg13_lv_pmos w=4u l=0.13u
.ends sw
