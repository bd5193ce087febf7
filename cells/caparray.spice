* caparray: the two capacitor sets of the MDAC
.subckt caparray tAp tAn csAp csAn cfAp cfAn tBp tBn csBp csBn cfBp cfBn vss
* set A, p side
XCsAp1 tAp csAp cap_cmim w=12.86u l=12.86u
XCsAp2 tAp csAp cap_cmim w=12.86u l=12.86u
XCsAp3 tAp csAp cap_cmim w=12.86u l=12.86u
XCsAp4 tAp csAp cap_cmim w=12.86u l=12.86u
XCfAp1 tAp cfAp cap_cmim w=12.86u l=12.86u
XCfAp2 tAp cfAp cap_cmim w=12.86u l=12.86u
XCfAp3 tAp cfAp cap_cmim w=12.86u l=12.86u
XCfAp4 tAp cfAp cap_cmim w=12.86u l=12.86u
* set A, n side
XCsAn1 tAn csAn cap_cmim w=12.86u l=12.86u
XCsAn2 tAn csAn cap_cmim w=12.86u l=12.86u
XCsAn3 tAn csAn cap_cmim w=12.86u l=12.86u
XCsAn4 tAn csAn cap_cmim w=12.86u l=12.86u
XCfAn1 tAn cfAn cap_cmim w=12.86u l=12.86u
XCfAn2 tAn cfAn cap_cmim w=12.86u l=12.86u
XCfAn3 tAn cfAn cap_cmim w=12.86u l=12.86u
XCfAn4 tAn cfAn cap_cmim w=12.86u l=12.86u
* set B, p side
XCsBp1 tBp csBp cap_cmim w=12.86u l=12.86u
XCsBp2 tBp csBp cap_cmim w=12.86u l=12.86u
XCsBp3 tBp csBp cap_cmim w=12.86u l=12.86u
XCsBp4 tBp csBp cap_cmim w=12.86u l=12.86u
XCfBp1 tBp cfBp cap_cmim w=12.86u l=12.86u
XCfBp2 tBp cfBp cap_cmim w=12.86u l=12.86u
XCfBp3 tBp cfBp cap_cmim w=12.86u l=12.86u
XCfBp4 tBp cfBp cap_cmim w=12.86u l=12.86u
* set B, n side
XCsBn1 tBn csBn cap_cmim w=12.86u l=12.86u
XCsBn2 tBn csBn cap_cmim w=12.86u l=12.86u
XCsBn3 tBn csBn cap_cmim w=12.86u l=12.86u
XCsBn4 tBn csBn cap_cmim w=12.86u l=12.86u
XCfBn1 tBn cfBn cap_cmim w=12.86u l=12.86u
XCfBn2 tBn cfBn cap_cmim w=12.86u l=12.86u
XCfBn3 tBn cfBn cap_cmim w=12.86u l=12.86u
XCfBn4 tBn cfBn cap_cmim w=12.86u l=12.86u
.ends caparray
