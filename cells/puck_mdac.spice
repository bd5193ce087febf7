* puck_mdac: amplifier, switches, capacitor sets and their clocking
.subckt puck_mdac vinp vinn cbp cbn refp refn vcm ibias clk ph in_sel dh dl vh vl
+ smp smpb stb outp outn vcmi vdd vss
Xbias ibias vbn vbp vbpc vbcm vcmi vdd vss bias
Xota sump sumn outp outn cmc vbn vbp vbpc vdd vss ota
Xcmfb outp outn vcm vbcm cmc phi1 phi1b phi2 phi2b vdd vss cmfb
Xcap tAp tAn csAp csAn cfAp cfAn tBp tBn csBp csBn cfBp cfBn vss caparray
Xsw tAp tAn csAp csAn cfAp cfAn tBp tBn csBp csBn cfBp cfBn sump sumn outp outn vinp vinn cbp cbn refp refn vcm vcmi tA tAb sA sAb fA fAb aA aAb pA pAb mA mAb zA zAb tB tBb sB sBb fB fBb aB aBb pB pBb mB mBb zB zBb rst rstb cvin cvinb cout coutb vdd vss clrA clrAb clrB clrBb sw
Xclk clk ph in_sel dh dl vh vl tA tAb sA sAb fA fAb vA vAb aA aAb pA pAb mA mAb zA zAb tB tBb sB sBb fB fBb aB aBb pB pBb mB mBb zB zBb rst rstb cvin cvinb cout coutb smp smpb stb phi1 phi1b phi2 phi2b vdd vss clrA clrAb clrB clrBb clkgen
* input switches on set A's bottom plates; set B carries an identical copy held off, so both sets'
* bottom plates see the same junction load
Xinsw vinp vinn csAp csAn cfAp cfAn vA vAb vdd vss insw
Xinswb vinp vinn csBp csBn cfBp cfBn vss vdd vdd vss insw
* vcmi decoupling: holds the top plates' reset level against the 2 pF resets while bias restores
* it (NMOS gate capacitor, about 1.8 pF at vcmi)
XDvcmi vss vcmi vss vss sg13_lv_nmos w=40u l=4u ng=8
.ends puck_mdac
