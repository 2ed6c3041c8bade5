* khub4_cap_b: C1, C2 and the common-mode loads of khub4 stage B (Q 0.5412, Gm 129.9 nS), written by scripts/khub4_caps.py
.subckt khub4_cap_b n1p n1n outp outn vss

* C1, 64.2 pF in two anti-parallel halves of 22 units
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

* C2, 251.1 pF in two anti-parallel halves of 86 units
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
XC2a36  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a37  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a38  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a39  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a40  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a41  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a42  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a43  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a44  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a45  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a46  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a47  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a48  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a49  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a50  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a51  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a52  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a53  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a54  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a55  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a56  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a57  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a58  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a59  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a60  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a61  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a62  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a63  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a64  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a65  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a66  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a67  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a68  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a69  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a70  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a71  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a72  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a73  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a74  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a75  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a76  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a77  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a78  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a79  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a80  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a81  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a82  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a83  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a84  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a85  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a86  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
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
XC2b36  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b37  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b38  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b39  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b40  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b41  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b42  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b43  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b44  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b45  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b46  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b47  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b48  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b49  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b50  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b51  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b52  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b53  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b54  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b55  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b56  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b57  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b58  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b59  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b60  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b61  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b62  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b63  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b64  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b65  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b66  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b67  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b68  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b69  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b70  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b71  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b72  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b73  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b74  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b75  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b76  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b77  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b78  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b79  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b80  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b81  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b82  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b83  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b84  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b85  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b86  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85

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

.ends khub4_cap_b
