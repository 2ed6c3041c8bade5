* khub_cap: C1, C2 and the node-1 compensation of khub_biquad, 1.46 pF MIM units
.subckt khub_cap n1p n1n outp outn vss

* C1, two anti-parallel halves of seventeen units, half a
XC1a1  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a2  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a3  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a4  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a5  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a6  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a7  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a8  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a9  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a10 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a11 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a12 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a13 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a14 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a15 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a16 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a17 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85

* C1, half b, reversed so both nodes carry 17 bottom plates
XC1b1  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b2  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b3  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b4  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b5  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b6  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b7  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b8  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b9  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b10 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b11 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b12 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b13 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b14 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b15 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b16 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b17 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85

* C2, two anti-parallel halves of forty-two units, half a
XC2a1  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a2  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a3  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a4  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a5  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a6  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a7  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a8  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a9  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a10 outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a11 outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a12 outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a13 outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a14 outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a15 outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a16 outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a17 outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a18 outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a19 outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a20 outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a21 outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a22 outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a23 outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a24 outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a25 outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a26 outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a27 outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a28 outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a29 outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a30 outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a31 outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a32 outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a33 outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a34 outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a35 outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a36 outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a37 outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a38 outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a39 outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a40 outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a41 outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a42 outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85

* C2, half b, reversed
XC2b1  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b2  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b3  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b4  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b5  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b6  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b7  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b8  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b9  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b10 outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b11 outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b12 outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b13 outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b14 outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b15 outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b16 outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b17 outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b18 outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b19 outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b20 outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b21 outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b22 outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b23 outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b24 outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b25 outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b26 outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b27 outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b28 outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b29 outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b30 outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b31 outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b32 outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b33 outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b34 outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b35 outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b36 outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b37 outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b38 outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b39 outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b40 outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b41 outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b42 outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85

* node-1 common-mode compensation, 11.7 pF per side
* Three CMFB loops act on node 1 in parallel, so its common-mode pole must sit lower than
* the output's to keep their phase margin (cmloop bench).
XCcmp1 n1p vss sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XCcmp2 n1p vss sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XCcmp3 n1p vss sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XCcmp4 n1p vss sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XCcmp5 n1p vss sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XCcmp6 n1p vss sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XCcmp7 n1p vss sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XCcmp8 n1p vss sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XCcmn1 n1n vss sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XCcmn2 n1n vss sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XCcmn3 n1n vss sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XCcmn4 n1n vss sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XCcmn5 n1n vss sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XCcmn6 n1n vss sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XCcmn7 n1n vss sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XCcmn8 n1n vss sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85

.ends khub_cap
