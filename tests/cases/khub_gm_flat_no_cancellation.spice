* khub_gm as extracted: flat, devices renumbered
.subckt khub_gm vdd vss inp inn outp outn vcm ibias itune cmo cmc
X0 ysn ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=1.74 pd=12.58 w=6 nf=1 ps=12.58 l=0.5 as=1.74
X1 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ nf=1 as=5.8 ad=5.8 pd=40.58 l=12 w=20 ps=40.58
X2 ysn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 nf=1 ps=1.42 w=0.42 ad=0.1218 pd=1.42 l=20
X3 tp outp vss tp sky130_fd_pr__pfet_01v8_lvt
+ as=4.64 w=16 ps=32.58 pd=32.58 ad=4.64 nf=1 l=4
X4 vdd ibias ysn vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 ps=1.42 as=0.1218 l=20 pd=1.42 ad=0.1218 nf=1
X5 vdd ibias ysp vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 l=20 nf=1 as=0.1218 pd=1.42 ps=1.42 ad=0.1218
X6 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 nf=1 w=0.42 ps=1.42 pd=1.42 as=0.1218 ad=0.1218
X7 mb mb ydn vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 pd=32.58 l=0.5 ad=4.64 nf=1 w=16 as=4.64
X8 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ps=1.42 ad=0.1218 as=0.1218 w=0.42 l=20 pd=1.42
X9 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 ad=0.1218 l=20 pd=1.42 w=0.42 ps=1.42 nf=1
X10 mid g rr2 mid sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 ad=0.1218 w=0.42 pd=1.42 as=0.1218 nf=1 l=20
X11 rn1 g mid mid sky130_fd_pr__pfet_01v8_lvt
+ l=20 ad=0.1218 ps=1.42 w=0.42 pd=1.42 nf=1 as=0.1218
X12 yon mb vss vss sky130_fd_pr__nfet_01v8_lvt
+ pd=32.58 ad=4.64 nf=1 as=4.64 w=16 l=16 ps=32.58
X13 mid g rp6 mid sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 pd=1.42 l=20 nf=1 ad=0.1218 ps=1.42 w=0.42
X14 sp g rp4 mid sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 ps=1.42 pd=1.42 nf=1 l=20 as=0.1218 ad=0.1218
X15 vss ma ydp vss sky130_fd_pr__nfet_01v8_lvt
+ as=4.64 ps=32.58 l=16 w=16 nf=1 pd=32.58 ad=4.64
X16 ysp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 as=0.1218 l=20 w=0.42 ps=1.42 pd=1.42 nf=1
X17 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 l=20 pd=1.42 w=0.42 nf=1 ad=0.1218 ps=1.42
X18 ydn mb mb vss sky130_fd_pr__nfet_01v8_lvt
+ as=4.64 ad=4.64 w=16 ps=32.58 nf=1 pd=32.58 l=0.5
X19 tn outn vss tn sky130_fd_pr__pfet_01v8_lvt
+ l=4 ps=32.58 ad=4.64 as=4.64 pd=32.58 nf=1 w=16
X20 vdd ibias ysn vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 w=0.42 nf=1 pd=1.42 ad=0.1218 as=0.1218 l=20
X21 yop ma outp vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 ps=32.58 as=4.64 pd=32.58 l=0.5 nf=1 ad=4.64
X22 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ as=5.8 l=12 ps=40.58 nf=1 ad=5.8 pd=40.58 w=20
X23 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ ps=40.58 ad=5.8 nf=1 as=5.8 l=12 pd=40.58 w=20
X24 vss outp tp tp sky130_fd_pr__pfet_01v8_lvt
+ pd=32.58 w=16 l=4 ps=32.58 nf=1 ad=4.64 as=4.64
X25 outp ma yop vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 l=0.5 pd=32.58 ad=4.64 as=4.64 w=16 nf=1
X26 tn vcm cmo tn sky130_fd_pr__pfet_01v8_lvt
+ w=16 ps=32.58 l=4 pd=32.58 nf=1 ad=4.64 as=4.64
X27 vdd ibias ysn vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 as=0.1218 ps=1.42 w=0.42 nf=1 pd=1.42 l=20
X28 ysp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 as=0.1218 pd=1.42 ad=0.1218 nf=1 ps=1.42 l=20
X29 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 ad=0.1218 w=0.42 l=20 pd=1.42 nf=1 as=0.1218
X30 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 nf=1 as=0.1218 l=20 w=0.42 ps=1.42 pd=1.42
X31 fb ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 l=20 w=0.42 pd=1.42 nf=1 as=0.1218 ps=1.42
X32 ysp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 w=0.42 nf=1 l=20 ad=0.1218 ps=1.42 pd=1.42
X33 vss inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ nf=1 as=5.8 l=12 ad=5.8 pd=40.58 ps=40.58 w=20
X34 rn4 g sn mid sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 w=0.42 ps=1.42 nf=1 as=0.1218 ad=0.1218 l=20
X35 ysp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ad=0.1218 ps=1.42 as=0.1218 l=20 w=0.42 pd=1.42
X36 rp2 g sp mid sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 pd=1.42 as=0.1218 ps=1.42 nf=1 ad=0.1218 l=20
X37 ysp ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=12.58 ps=12.58 nf=1 w=6 l=0.5 as=1.74 ad=1.74
X38 sp inp ma sp sky130_fd_pr__pfet_01v8_lvt
+ ps=40.58 w=20 ad=5.8 l=12 as=5.8 nf=1 pd=40.58
X39 outn ibias ysn vdd sky130_fd_pr__pfet_01v8_lvt
+ w=6 pd=12.58 l=0.5 ps=12.58 as=1.74 nf=1 ad=1.74
X40 mid g rn6 mid sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 ad=0.1218 ps=1.42 w=0.42 l=20 pd=1.42 nf=1
X41 ysp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 w=0.42 pd=1.42 ps=1.42 nf=1 l=20 as=0.1218
X42 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ as=5.8 ps=40.58 w=20 l=12 ad=5.8 nf=1 pd=40.58
X43 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 as=0.1218 pd=1.42 ad=0.1218 l=20 w=0.42 nf=1
X44 vdd itune vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=5.8 l=12 as=5.8 w=20 ps=40.58 nf=1 pd=40.58
X45 ysn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 w=0.42 nf=1 as=0.1218 ps=1.42 ad=0.1218 l=20
X46 vdd ibias tp vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 as=0.1218 ad=0.1218 nf=1 l=20 pd=1.42 w=0.42
X47 ysp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 pd=1.42 ad=0.1218 l=20 as=0.1218 nf=1 w=0.42
X48 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 ad=0.1218 l=20 ps=1.42 w=0.42 pd=1.42 nf=1
X49 ydp ma vss vss sky130_fd_pr__nfet_01v8_lvt
+ l=16 w=16 ps=32.58 ad=4.64 as=4.64 pd=32.58 nf=1
X50 vdd ibias tn vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 w=0.42 as=0.1218 pd=1.42 ad=0.1218 l=20 nf=1
X51 vdd ibias tn vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 pd=1.42 ps=1.42 nf=1 w=0.42 as=0.1218 l=20
X52 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ad=0.1218 w=0.42 as=0.1218 l=20 ps=1.42 nf=1
X53 rn2 g sn mid sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 as=0.1218 pd=1.42 l=20 w=0.42 nf=1 ad=0.1218
X54 g fb vss vss sky130_fd_pr__nfet_01v8_lvt
+ as=0.1218 ps=1.42 l=16 nf=1 w=0.42 ad=0.1218 pd=1.42
X55 tp outp vss tp sky130_fd_pr__pfet_01v8_lvt
+ pd=32.58 ps=32.58 ad=4.64 as=4.64 nf=1 w=16 l=4
X56 rp5 g sp mid sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 w=0.42 l=20 nf=1 ps=1.42 ad=0.1218 as=0.1218
X57 vss fb g vss sky130_fd_pr__nfet_01v8_lvt
+ ps=1.42 nf=1 ad=0.1218 l=16 as=0.1218 w=0.42 pd=1.42
X58 mid g rp3 mid sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ad=0.1218 as=0.1218 w=0.42 pd=1.42 l=20 ps=1.42
X59 ydn mb vss vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 pd=32.58 l=16 ad=4.64 as=4.64 ps=32.58 nf=1
X60 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 nf=1 l=20 w=0.42 as=0.1218 ps=1.42 pd=1.42
X61 mid g rr1 mid sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 l=20 w=0.42 ps=1.42 ad=0.1218 as=0.1218 nf=1
X62 tp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 ad=0.1218 nf=1 pd=1.42 w=0.42 l=20 as=0.1218
X63 mb inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ l=12 pd=40.58 as=5.8 ps=40.58 w=20 ad=5.8 nf=1
X64 sn inn mb sn sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ps=40.58 pd=40.58 w=20 as=5.8 ad=5.8 l=12
X65 rp3 g sp mid sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 w=0.42 as=0.1218 l=20 ps=1.42 pd=1.42 nf=1
X66 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 as=0.1218 nf=1 l=20 ad=0.1218 w=0.42 pd=1.42
X67 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 nf=1 as=0.1218 ad=0.1218 ps=1.42 w=0.42 l=20
X68 vdd ibias ysn vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 pd=1.42 ps=1.42 as=0.1218 ad=0.1218 l=20 nf=1
X69 sp inp ma sp sky130_fd_pr__pfet_01v8_lvt
+ w=20 pd=40.58 l=12 ps=40.58 ad=5.8 nf=1 as=5.8
X70 vdd ibias ysn vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 w=0.42 pd=1.42 nf=1 l=20 ps=1.42 ad=0.1218
X71 vss mb yon vss sky130_fd_pr__nfet_01v8_lvt
+ ad=4.64 l=16 ps=32.58 w=16 pd=32.58 nf=1 as=4.64
X72 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 l=20 ad=0.1218 w=0.42 ps=1.42 pd=1.42 nf=1
X73 cmo cmo ycd vss sky130_fd_pr__nfet_01v8_lvt
+ ad=0.29 nf=1 l=0.5 ps=2.58 w=1 as=0.29 pd=2.58
X74 sp inp ma sp sky130_fd_pr__pfet_01v8_lvt
+ as=5.8 ad=5.8 pd=40.58 l=12 w=20 nf=1 ps=40.58
X75 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ pd=40.58 ps=40.58 nf=1 l=12 w=20 as=5.8 ad=5.8
X76 vdd ibias ysp vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 ps=1.42 ad=0.1218 pd=1.42 nf=1 w=0.42 l=20
X77 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 as=0.1218 nf=1 w=0.42 ps=1.42 ad=0.1218 l=20
X78 outn cmc ykn vss sky130_fd_pr__nfet_01v8_lvt
+ l=0.5 w=1 ad=0.29 ps=2.58 nf=1 pd=2.58 as=0.29
X79 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 ps=1.42 pd=1.42 as=0.1218 l=20 nf=1 w=0.42
X80 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 pd=1.42 ps=1.42 w=0.42 ad=0.1218 l=20 as=0.1218
X81 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 pd=1.42 l=20 nf=1 as=0.1218 ps=1.42 ad=0.1218
X82 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ ps=40.58 pd=40.58 w=20 ad=5.8 l=12 as=5.8 nf=1
X83 rp5 g mid mid sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 l=20 ad=0.1218 nf=1 ps=1.42 w=0.42 as=0.1218
X84 vdd ibias ysp vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 pd=1.42 nf=1 as=0.1218 w=0.42 ps=1.42 l=20
X85 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 as=0.1218 ad=0.1218 l=20 nf=1 w=0.42 pd=1.42
X86 ysn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 as=0.1218 nf=1 l=20 w=0.42 ad=0.1218 pd=1.42
X87 itune g rr3 mid sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ad=0.1218 ps=1.42 w=0.42 pd=1.42 as=0.1218 l=20
X88 vss outp tp tp sky130_fd_pr__pfet_01v8_lvt
+ nf=1 as=4.64 ad=4.64 l=4 w=16 pd=32.58 ps=32.58
X89 vdd ibias tp vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 ad=0.1218 pd=1.42 as=0.1218 l=20 ps=1.42 nf=1
X90 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ ad=5.8 w=20 nf=1 l=12 as=5.8 pd=40.58 ps=40.58
X91 ysp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ps=1.42 nf=1 as=0.1218 l=20 ad=0.1218 w=0.42
X92 mb inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ nf=1 l=12 pd=40.58 ad=5.8 w=20 ps=40.58 as=5.8
X93 vss cmc ykn vss sky130_fd_pr__nfet_01v8_lvt
+ as=0.1218 l=16 nf=1 w=0.42 pd=1.42 ad=0.1218 ps=1.42
X94 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 pd=1.42 ad=0.1218 ps=1.42 nf=1 w=0.42 as=0.1218
X95 ysp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 ps=1.42 w=0.42 nf=1 as=0.1218 l=20 pd=1.42
X96 rp1 g mid mid sky130_fd_pr__pfet_01v8_lvt
+ l=20 w=0.42 nf=1 pd=1.42 as=0.1218 ps=1.42 ad=0.1218
X97 mb inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ pd=40.58 nf=1 ps=40.58 l=12 as=5.8 ad=5.8 w=20
X98 ydn mb vss vss sky130_fd_pr__nfet_01v8_lvt
+ l=16 pd=32.58 nf=1 as=4.64 ps=32.58 ad=4.64 w=16
X99 tp outp vss tp sky130_fd_pr__pfet_01v8_lvt
+ w=16 ad=4.64 as=4.64 l=4 nf=1 pd=32.58 ps=32.58
X100 outp ibias ysp vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=12.58 l=0.5 as=1.74 nf=1 ps=12.58 w=6 ad=1.74
X101 vdd ibias tn vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 nf=1 ps=1.42 as=0.1218 l=20 w=0.42 ad=0.1218
X102 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 pd=1.42 as=0.1218 ps=1.42 ad=0.1218 nf=1 w=0.42
X103 ykp cmc outp vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 ps=2.58 as=0.29 w=1 ad=0.29 l=0.5 pd=2.58
X104 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 as=0.1218 w=0.42 l=20 nf=1 ad=0.1218 ps=1.42
X105 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 nf=1 l=20 ad=0.1218 as=0.1218 w=0.42 ps=1.42
X106 ysn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 w=0.42 ps=1.42 nf=1 l=20 pd=1.42 as=0.1218
X107 mb inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ l=12 ad=5.8 nf=1 pd=40.58 as=5.8 ps=40.58 w=20
X108 ydn mb mb vss sky130_fd_pr__nfet_01v8_lvt
+ as=4.64 ps=32.58 w=16 pd=32.58 l=0.5 nf=1 ad=4.64
X109 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 as=0.1218 l=20 pd=1.42 ad=0.1218 nf=1 w=0.42
X110 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 w=0.42 ps=1.42 pd=1.42 nf=1 l=20 as=0.1218
X111 ysp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 ps=1.42 w=0.42 ad=0.1218 pd=1.42 as=0.1218 nf=1
X112 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 ad=0.1218 ps=1.42 pd=1.42 l=20 as=0.1218 nf=1
X113 vdd ibias tn vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 l=20 ps=1.42 pd=1.42 ad=0.1218 as=0.1218 w=0.42
X114 mb inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ pd=40.58 ad=5.8 l=12 ps=40.58 w=20 nf=1 as=5.8
X115 cmo vcm tp tp sky130_fd_pr__pfet_01v8_lvt
+ l=4 pd=32.58 as=4.64 w=16 nf=1 ps=32.58 ad=4.64
X116 mb inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ w=20 nf=1 pd=40.58 ad=5.8 ps=40.58 as=5.8 l=12
X117 vss outn tn tn sky130_fd_pr__pfet_01v8_lvt
+ nf=1 l=4 w=16 ps=32.58 ad=4.64 as=4.64 pd=32.58
X118 outp ma yop vss sky130_fd_pr__nfet_01v8_lvt
+ ad=4.64 nf=1 l=0.5 ps=32.58 w=16 as=4.64 pd=32.58
X119 vss outn tn tn sky130_fd_pr__pfet_01v8_lvt
+ ps=32.58 w=16 l=4 pd=32.58 ad=4.64 nf=1 as=4.64
X120 ysp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 ad=0.1218 w=0.42 pd=1.42 ps=1.42 l=20 nf=1
X121 vss cmo ycd vss sky130_fd_pr__nfet_01v8_lvt
+ ad=0.1218 w=0.42 l=16 nf=1 pd=1.42 ps=1.42 as=0.1218
X122 g fb vss vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 as=0.1218 ps=1.42 l=16 ad=0.1218 pd=1.42 w=0.42
X123 ykp cmc vss vss sky130_fd_pr__nfet_01v8_lvt
+ pd=1.42 w=0.42 l=16 as=0.1218 nf=1 ad=0.1218 ps=1.42
X124 itune g rr2 mid sky130_fd_pr__pfet_01v8_lvt
+ l=20 w=0.42 pd=1.42 ad=0.1218 ps=1.42 nf=1 as=0.1218
X125 g fb vss vss sky130_fd_pr__nfet_01v8_lvt
+ pd=1.42 ad=0.1218 nf=1 l=16 as=0.1218 ps=1.42 w=0.42
X126 tp outp vss tp sky130_fd_pr__pfet_01v8_lvt
+ ad=4.64 l=4 nf=1 as=4.64 pd=32.58 w=16 ps=32.58
X127 rn5 g sn mid sky130_fd_pr__pfet_01v8_lvt
+ l=20 as=0.1218 ad=0.1218 nf=1 pd=1.42 w=0.42 ps=1.42
X128 vdd ibias ibias vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 as=0.1218 l=20 ad=0.1218 pd=1.42 ps=1.42 nf=1
X129 tp outp vss tp sky130_fd_pr__pfet_01v8_lvt
+ pd=32.58 as=4.64 ad=4.64 ps=32.58 w=16 l=4 nf=1
X130 vdd ibias ysn vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 w=0.42 nf=1 ps=1.42 as=0.1218 ad=0.1218 pd=1.42
X131 sn g rn1 mid sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ad=0.1218 ps=1.42 w=0.42 as=0.1218 l=20 nf=1
X132 vdd ibias ysn vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 ps=1.42 as=0.1218 l=20 nf=1 w=0.42 pd=1.42
X133 vss ma yop vss sky130_fd_pr__nfet_01v8_lvt
+ as=4.64 l=16 nf=1 w=16 pd=32.58 ps=32.58 ad=4.64
X134 yon mb outn vss sky130_fd_pr__nfet_01v8_lvt
+ l=0.5 as=4.64 ps=32.58 nf=1 ad=4.64 w=16 pd=32.58
X135 ysn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 w=0.42 l=20
X136 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 nf=1 w=0.42 ad=0.1218 as=0.1218 l=20 ps=1.42
X137 vdd ibias ibias vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 l=20 ad=0.1218 ps=1.42 w=0.42 pd=1.42 as=0.1218
X138 tp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 pd=1.42 l=20 ad=0.1218 nf=1 w=0.42 as=0.1218
X139 outn mb yon vss sky130_fd_pr__nfet_01v8_lvt
+ as=4.64 nf=1 w=16 l=0.5 pd=32.58 ad=4.64 ps=32.58
X140 tn outn vss tn sky130_fd_pr__pfet_01v8_lvt
+ ad=4.64 ps=32.58 w=16 l=4 nf=1 as=4.64 pd=32.58
X141 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 as=0.1218 ps=1.42 nf=1 w=0.42 l=20 ad=0.1218
X142 ysp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 w=0.42 nf=1 pd=1.42 ps=1.42 ad=0.1218 l=20
X143 sp g rp1 mid sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ps=1.42 nf=1 w=0.42 l=20 as=0.1218 ad=0.1218
X144 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 nf=1 ps=1.42 ad=0.1218 w=0.42 pd=1.42 l=20
X145 vss outn tn tn sky130_fd_pr__pfet_01v8_lvt
+ nf=1 pd=32.58 w=16 ps=32.58 as=4.64 l=4 ad=4.64
X146 vdd ibias ysn vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 as=0.1218 ad=0.1218 w=0.42 nf=1 ps=1.42 pd=1.42
X147 vss ma ydp vss sky130_fd_pr__nfet_01v8_lvt
+ as=4.64 w=16 ad=4.64 l=16 nf=1 pd=32.58 ps=32.58
X148 sn g rn3 mid sky130_fd_pr__pfet_01v8_lvt
+ nf=1 as=0.1218 l=20 ps=1.42 pd=1.42 ad=0.1218 w=0.42
X149 outn cmc ykn vss sky130_fd_pr__nfet_01v8_lvt
+ pd=2.58 ps=2.58 as=0.29 ad=0.29 l=0.5 nf=1 w=1
X150 yop ma vss vss sky130_fd_pr__nfet_01v8_lvt
+ l=16 ad=4.64 pd=32.58 nf=1 ps=32.58 w=16 as=4.64
X151 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 l=20 pd=1.42 as=0.1218 ps=1.42 ad=0.1218 w=0.42
X152 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ps=1.42 l=20 w=0.42 ad=0.1218 pd=1.42 as=0.1218
X153 yop ma outp vss sky130_fd_pr__nfet_01v8_lvt
+ as=4.64 ad=4.64 nf=1 w=16 ps=32.58 pd=32.58 l=0.5
X154 vss outp tp tp sky130_fd_pr__pfet_01v8_lvt
+ ad=4.64 nf=1 l=4 as=4.64 ps=32.58 pd=32.58 w=16
X155 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 pd=1.42 ps=1.42 w=0.42 as=0.1218 l=20 ad=0.1218
X156 mid g rn3 mid sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 nf=1 l=20 ad=0.1218 w=0.42 ps=1.42 as=0.1218
X157 ysp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 l=20 pd=1.42 as=0.1218 nf=1 ad=0.1218 ps=1.42
X158 rn2 g mid mid sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 nf=1 ad=0.1218 as=0.1218 ps=1.42 w=0.42 l=20
X159 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 l=20 nf=1 ps=1.42 w=0.42 as=0.1218 ad=0.1218
X160 vdd ibias tn vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 ad=0.1218 nf=1 pd=1.42 w=0.42 as=0.1218 ps=1.42
X161 itune g rr1 mid sky130_fd_pr__pfet_01v8_lvt
+ l=20 w=0.42 as=0.1218 ps=1.42 nf=1 ad=0.1218 pd=1.42
X162 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 l=20 w=0.42 nf=1 ad=0.1218 as=0.1218 ps=1.42
X163 ma ma ydp vss sky130_fd_pr__nfet_01v8_lvt
+ ad=4.64 l=0.5 w=16 as=4.64 nf=1 pd=32.58 ps=32.58
X164 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 as=0.1218 w=0.42 ad=0.1218 l=20 nf=1 pd=1.42
X165 ydn mb vss vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 ps=32.58 pd=32.58 ad=4.64 as=4.64 w=16 l=16
X166 rn6 g sn mid sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 ad=0.1218 ps=1.42 pd=1.42 nf=1 l=20 as=0.1218
X167 outn mb yon vss sky130_fd_pr__nfet_01v8_lvt
+ as=4.64 ps=32.58 ad=4.64 nf=1 l=0.5 w=16 pd=32.58
X168 ydp ma vss vss sky130_fd_pr__nfet_01v8_lvt
+ pd=32.58 ps=32.58 ad=4.64 l=16 nf=1 as=4.64 w=16
X169 ysp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 ps=1.42 l=20 pd=1.42 w=0.42 ad=0.1218 nf=1
X170 mb inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ w=20 as=5.8 ps=40.58 l=12 ad=5.8 nf=1 pd=40.58
X171 sn inn mb sn sky130_fd_pr__pfet_01v8_lvt
+ as=5.8 ps=40.58 w=20 nf=1 l=12 pd=40.58 ad=5.8
X172 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 as=0.1218 l=20 nf=1 ps=1.42 pd=1.42 w=0.42
X173 ydn mb vss vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 as=4.64 ad=4.64 w=16 pd=32.58 nf=1 l=16
X174 yop ma vss vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 ps=32.58 nf=1 ad=4.64 l=16 pd=32.58 as=4.64
X175 ysn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 as=0.1218 ps=1.42 nf=1 l=20 pd=1.42 w=0.42
X176 ma ma ydp vss sky130_fd_pr__nfet_01v8_lvt
+ ad=4.64 nf=1 w=16 ps=32.58 l=0.5 as=4.64 pd=32.58
X177 rp4 g mid mid sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 l=20 ad=0.1218 nf=1 w=0.42 ps=1.42 as=0.1218
X178 tn outn vss tn sky130_fd_pr__pfet_01v8_lvt
+ pd=32.58 w=16 ad=4.64 ps=32.58 as=4.64 l=4 nf=1
X179 sn inn mb sn sky130_fd_pr__pfet_01v8_lvt
+ ad=5.8 w=20 pd=40.58 ps=40.58 as=5.8 nf=1 l=12
X180 ykp cmc vss vss sky130_fd_pr__nfet_01v8_lvt
+ pd=1.42 w=0.42 nf=1 as=0.1218 ad=0.1218 ps=1.42 l=16
X181 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 pd=1.42 ad=0.1218 nf=1 w=0.42 l=20 ps=1.42
X182 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 as=0.1218 ps=1.42 ad=0.1218 w=0.42 l=20 nf=1
X183 ykp cmc outp vss sky130_fd_pr__nfet_01v8_lvt
+ as=0.29 ps=2.58 l=0.5 nf=1 w=1 pd=2.58 ad=0.29
X184 ysp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 nf=1 ps=1.42 pd=1.42 l=20 w=0.42 as=0.1218
X185 rr3 g mid mid sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ps=1.42 w=0.42 ad=0.1218 pd=1.42 as=0.1218 l=20
X186 tp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ad=0.1218 as=0.1218 l=20 pd=1.42 w=0.42 ps=1.42
X187 mb inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ nf=1 pd=40.58 ps=40.58 w=20 as=5.8 ad=5.8 l=12
X188 vss fb fb vss sky130_fd_pr__nfet_01v8_lvt
+ pd=1.42 ps=1.42 l=16 ad=0.1218 nf=1 as=0.1218 w=0.42
X189 vdd ibias ysn vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 w=0.42 as=0.1218 ad=0.1218 ps=1.42 nf=1 l=20
X190 yon mb vss vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 ad=4.64 l=16 nf=1 pd=32.58 w=16 as=4.64
X191 vdd ibias ysn vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 w=0.42 as=0.1218 pd=1.42 ps=1.42 nf=1 l=20
X192 rp6 g sp mid sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 ad=0.1218 pd=1.42 l=20 as=0.1218 nf=1 ps=1.42
X193 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 pd=1.42 w=0.42 l=20 as=0.1218 nf=1 ad=0.1218
X194 ysp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 pd=1.42 as=0.1218 nf=1 l=20 ps=1.42 ad=0.1218
X195 vss outn tn tn sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ad=4.64 w=16 as=4.64 l=4 ps=32.58 pd=32.58
X196 vss fb g vss sky130_fd_pr__nfet_01v8_lvt
+ l=16 ps=1.42 pd=1.42 as=0.1218 w=0.42 ad=0.1218 nf=1
X197 vss outp tp tp sky130_fd_pr__pfet_01v8_lvt
+ w=16 ad=4.64 as=4.64 ps=32.58 nf=1 l=4 pd=32.58
X198 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 nf=1 l=20 pd=1.42 w=0.42 as=0.1218 ad=0.1218
X199 vss ma yop vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 pd=32.58 ps=32.58 ad=4.64 l=16 as=4.64 nf=1
X200 tp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ps=1.42 w=0.42 ad=0.1218 nf=1 l=20 as=0.1218
X201 vdd ibias ysn vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 l=20 nf=1 ad=0.1218 w=0.42 pd=1.42 as=0.1218
X202 g itune vdd vss sky130_fd_pr__nfet_01v8_lvt
+ pd=32.58 ad=4.64 l=1 nf=1 ps=32.58 as=4.64 w=16
X203 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 l=20 as=0.1218 nf=1 w=0.42 ps=1.42 pd=1.42
X204 yon mb vss vss sky130_fd_pr__nfet_01v8_lvt
+ l=16 pd=32.58 ad=4.64 as=4.64 ps=32.58 w=16 nf=1
X205 vdd ibias tn vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 as=0.1218 ps=1.42 w=0.42 pd=1.42 l=20 ad=0.1218
X206 vdd ibias ibias vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 nf=1 l=20 as=0.1218 ps=1.42 pd=1.42 ad=0.1218
X207 ysp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 as=0.1218 ps=1.42 w=0.42 l=20 pd=1.42 ad=0.1218
X208 vdd ibias tn vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ps=1.42 w=0.42 as=0.1218 ad=0.1218 l=20 pd=1.42
X209 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 l=20 nf=1 as=0.1218 ad=0.1218 ps=1.42 w=0.42
X210 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 as=0.1218 w=0.42 ps=1.42 ad=0.1218 pd=1.42 l=20
X211 vdd ibias tn vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 w=0.42 l=20 nf=1 ad=0.1218 pd=1.42 as=0.1218
X212 rp2 g mid mid sky130_fd_pr__pfet_01v8_lvt
+ l=20 as=0.1218 nf=1 ps=1.42 w=0.42 ad=0.1218 pd=1.42
X213 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ad=0.1218 as=0.1218 pd=1.42 l=20 ps=1.42 w=0.42
X214 vdd ibias ysp vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 ad=0.1218 l=20 ps=1.42 nf=1 as=0.1218 pd=1.42
X215 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 pd=1.42 as=0.1218 ad=0.1218 nf=1 l=20 w=0.42
X216 tn outn vss tn sky130_fd_pr__pfet_01v8_lvt
+ as=4.64 nf=1 pd=32.58 l=4 ps=32.58 w=16 ad=4.64
X217 vdd ibias ysn vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 l=20 ps=1.42 as=0.1218 pd=1.42 ad=0.1218 w=0.42
X218 mb inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ w=20 ad=5.8 nf=1 ps=40.58 l=12 as=5.8 pd=40.58
X219 g fb vss vss sky130_fd_pr__nfet_01v8_lvt
+ as=0.1218 ad=0.1218 nf=1 w=0.42 ps=1.42 pd=1.42 l=16
X220 outn mb yon vss sky130_fd_pr__nfet_01v8_lvt
+ pd=32.58 ad=4.64 nf=1 ps=32.58 w=16 l=0.5 as=4.64
X221 vdd ibias ibias vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 nf=1 l=20 ad=0.1218 pd=1.42 w=0.42 as=0.1218
X222 vdd ibias ysn vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 as=0.1218 pd=1.42 w=0.42 ad=0.1218 l=20 nf=1
X223 vss outn tn tn sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ps=32.58 as=4.64 pd=32.58 l=4 ad=4.64 w=16
X224 ysp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 l=20 w=0.42 as=0.1218 pd=1.42 ps=1.42 nf=1
X225 vss fb g vss sky130_fd_pr__nfet_01v8_lvt
+ ad=0.1218 w=0.42 pd=1.42 nf=1 ps=1.42 l=16 as=0.1218
X226 rn5 g mid mid sky130_fd_pr__pfet_01v8_lvt
+ l=20 nf=1 as=0.1218 w=0.42 pd=1.42 ps=1.42 ad=0.1218
X227 tp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ps=1.42 as=0.1218 l=20 ad=0.1218 w=0.42 nf=1
X228 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 as=0.1218 l=20 pd=1.42 w=0.42 nf=1 ps=1.42
X229 ma ma ydp vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 l=0.5 nf=1 as=4.64 w=16 ad=4.64 pd=32.58
X230 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 w=0.42 nf=1 pd=1.42 ps=1.42 ad=0.1218 as=0.1218
X231 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ad=0.1218 w=0.42 l=20 as=0.1218 ps=1.42 pd=1.42
X232 ysn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 nf=1 ad=0.1218 pd=1.42 l=20 ps=1.42 as=0.1218
X233 rn4 g mid mid sky130_fd_pr__pfet_01v8_lvt
+ nf=1 pd=1.42 w=0.42 as=0.1218 ad=0.1218 l=20 ps=1.42
X234 ydn mb mb vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 ad=4.64 as=4.64 nf=1 l=0.5 pd=32.58 ps=32.58
X235 vdd itune vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=40.58 nf=1 as=5.8 ad=5.8 w=20 pd=40.58 l=12
X236 g fb vss vss sky130_fd_pr__nfet_01v8_lvt
+ ps=1.42 nf=1 ad=0.1218 w=0.42 as=0.1218 l=16 pd=1.42
X237 vdd ibias ysn vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 l=20 as=0.1218 nf=1 pd=1.42 w=0.42 ps=1.42
X238 ma ma ydp vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 as=4.64 ps=32.58 l=0.5 ad=4.64 nf=1 pd=32.58
X239 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ w=20 ad=5.8 pd=40.58 l=12 as=5.8 ps=40.58 nf=1
X240 sn inn vss sn sky130_fd_pr__pfet_01v8_lvt
+ pd=40.58 as=5.8 nf=1 l=12 ps=40.58 w=20 ad=5.8
X241 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 as=0.1218 pd=1.42 ps=1.42 nf=1 ad=0.1218 w=0.42
X242 vdd ibias ysn vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 pd=1.42 ad=0.1218 nf=1 w=0.42 as=0.1218 l=20
X243 ykn cmc vss vss sky130_fd_pr__nfet_01v8_lvt
+ l=16 as=0.1218 nf=1 ad=0.1218 ps=1.42 pd=1.42 w=0.42
X244 tp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 as=0.1218 ps=1.42 l=20 w=0.42 pd=1.42 ad=0.1218
X245 vdd ibias ysp vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 as=0.1218 ps=1.42 nf=1 w=0.42 pd=1.42 ad=0.1218
X246 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ nf=1 as=5.8 pd=40.58 l=12 ad=5.8 ps=40.58 w=20
X247 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
X248 sp inp sp sp sky130_fd_pr__pfet_01v8_lvt w=1 l=1
X249 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
C0 sp vss 0.2f
C1 sn vss 0.3f
C2 ma vss 0.4f
C3 mb vss 0.5f
C4 outp vss 0.6f
C5 outn vss 0.7f
C6 mid vss 0.8f
C7 itune vss 0.9f
C8 ibias vss 1.0f
C9 cmo vss 1.1f
C10 tp vss 1.2f
C11 tn vss 1.3f
C99 outp outn 0.35f
.ends
