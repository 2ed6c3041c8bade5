* khub4_cap_a: C1, C2 and the common-mode loads of khub4 stage A (Q 1.3066, Gm 129.9 nS), written by scripts/khub4_caps.py
.subckt khub4_cap_a n1p n1n outp outn vss

* C1, 169.4 pF in two anti-parallel halves of 58 units
XC1a1   n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a2   n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a3   n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a4   n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a5   n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a6   n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a7   n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a8   n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a9   n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a10  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a11  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a12  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a13  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a14  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a15  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a16  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a17  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a18  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a19  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a20  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a21  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a22  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a23  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a24  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a25  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a26  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a27  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a28  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a29  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a30  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a31  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a32  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a33  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a34  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a35  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a36  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a37  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a38  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a39  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a40  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a41  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a42  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a43  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a44  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a45  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a46  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a47  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a48  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a49  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a50  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a51  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a52  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a53  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a54  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a55  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a56  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a57  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a58  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b1   n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b2   n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b3   n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b4   n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b5   n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b6   n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b7   n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b8   n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b9   n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b10  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b11  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b12  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b13  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b14  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b15  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b16  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b17  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b18  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b19  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b20  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b21  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b22  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b23  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b24  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b25  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b26  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b27  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b28  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b29  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b30  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b31  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b32  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b33  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b34  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b35  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b36  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b37  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b38  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b39  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b40  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b41  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b42  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b43  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b44  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b45  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b46  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b47  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b48  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b49  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b50  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b51  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b52  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b53  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b54  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b55  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b56  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b57  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b58  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85

* C2, 102.2 pF in two anti-parallel halves of 35 units
XC2a1   outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a2   outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a3   outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a4   outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a5   outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a6   outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a7   outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a8   outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a9   outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a10  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a11  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a12  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a13  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a14  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a15  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a16  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a17  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a18  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a19  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a20  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a21  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a22  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a23  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a24  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a25  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a26  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a27  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a28  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a29  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a30  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a31  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a32  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a33  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a34  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a35  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b1   outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b2   outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b3   outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b4   outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b5   outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b6   outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b7   outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b8   outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b9   outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b10  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b11  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b12  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b13  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b14  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b15  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b16  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b17  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b18  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b19  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b20  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b21  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b22  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b23  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b24  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b25  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b26  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b27  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b28  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b29  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b30  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b31  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b32  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b33  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b34  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b35  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85

* node-1 common-mode compensation, 8 units a side
XCcmp1   n1p vss sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XCcmp2   n1p vss sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XCcmp3   n1p vss sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XCcmp4   n1p vss sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XCcmp5   n1p vss sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XCcmp6   n1p vss sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XCcmp7   n1p vss sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XCcmp8   n1p vss sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XCcmn1   n1n vss sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XCcmn2   n1n vss sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XCcmn3   n1n vss sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XCcmn4   n1n vss sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XCcmn5   n1n vss sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XCcmn6   n1n vss sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XCcmn7   n1n vss sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XCcmn8   n1n vss sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85

* output common-mode load in place of the next stage's 1 pF, 1 unit a side
XCop1   outp vss sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XCon1   outn vss sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85

.ends khub4_cap_a
