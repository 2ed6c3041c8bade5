* khub_gm as extracted: flat, devices renumbered
.subckt khub_gm vdd vss inp inn outp outn vcm ibias itune cmo cmc
X0 rp2 itune sp mid sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 pd=1.42 ps=1.42 nf=1 ad=0.1218 w=0.42 l=20
X1 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 l=20 w=0.42 as=0.1218 nf=1 ps=1.42 pd=1.42
X2 mid itune rr1 mid sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 l=20 pd=1.42 as=0.1218 nf=1 ad=0.1218 w=0.42
X3 sn inn mb sn sky130_fd_pr__pfet_01v8_lvt
+ w=20 ps=40.58 as=5.8 l=12 ad=5.8 nf=1 pd=40.58
X4 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ w=20 as=5.8 ad=5.8 nf=1 l=12 ps=40.58 pd=40.58
X5 outn mb yon vss sky130_fd_pr__nfet_01v8_lvt
+ ad=4.64 w=16 nf=1 as=4.64 l=0.5 pd=32.58 ps=32.58
X6 mid itune rp3 mid sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 ad=0.1218 pd=1.42 ps=1.42 nf=1 w=0.42 l=20
X7 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ps=1.42 ad=0.1218 w=0.42 l=20 as=0.1218 nf=1
X8 ma ma ydp vss sky130_fd_pr__nfet_01v8_lvt
+ pd=32.58 ps=32.58 nf=1 ad=4.64 l=0.5 as=4.64 w=16
X9 tp outp vss tp sky130_fd_pr__pfet_01v8_lvt
+ ps=32.58 ad=4.64 nf=1 l=4 as=4.64 pd=32.58 w=16
X10 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ad=0.1218 nf=1 as=0.1218 w=0.42 ps=1.42 l=20
X11 rp6 itune mid mid sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 w=0.42 l=20 as=0.1218 nf=1 ps=1.42 pd=1.42
X12 sn itune rn2 mid sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 nf=1 ad=0.1218 l=20 as=0.1218 w=0.42 ps=1.42
X13 sp inp vss sp sky130_fd_pr__pfet_01v8_lvt
+ ps=40.58 nf=1 as=5.8 pd=40.58 l=12 ad=5.8 w=20
X14 vdd ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 w=0.42 pd=1.42 ps=1.42 as=0.1218 nf=1 ad=0.1218
X15 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 as=0.1218 l=20 ad=0.1218 nf=1 ps=1.42 pd=1.42
X16 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 pd=1.42 as=0.1218 nf=1 ps=1.42 l=20 w=0.42
X17 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ w=20 nf=1 pd=40.58 as=5.8 ad=5.8 l=12 ps=40.58
X18 ykn cmc outn vss sky130_fd_pr__nfet_01v8_lvt
+ pd=2.58 w=1 as=0.29 nf=1 ps=2.58 l=0.5 ad=0.29
X19 ykn cmc vss vss sky130_fd_pr__nfet_01v8_lvt
+ w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 nf=1 pd=1.42
X20 ydp ma ma vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 pd=32.58 nf=1 ad=4.64 l=0.5 ps=32.58 as=4.64
X21 sp inp ma sp sky130_fd_pr__pfet_01v8_lvt
+ as=5.8 ad=5.8 nf=1 ps=40.58 w=20 l=12 pd=40.58
X22 rp3 itune sp mid sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ad=0.1218 as=0.1218 l=20 pd=1.42 ps=1.42 w=0.42
X23 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ps=1.42 nf=1 w=0.42 l=20 ad=0.1218 as=0.1218
X24 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ w=20 nf=1 ps=40.58 pd=40.58 as=5.8 ad=5.8 l=12
X25 tn outn vss tn sky130_fd_pr__pfet_01v8_lvt
+ nf=1 as=4.64 w=16 pd=32.58 l=4 ps=32.58 ad=4.64
X26 itune itune rr2 mid sky130_fd_pr__pfet_01v8_lvt
+ l=20 pd=1.42 ad=0.1218 as=0.1218 nf=1 w=0.42 ps=1.42
X27 vss cmc ykn vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 l=16 as=0.1218 pd=1.42 ad=0.1218 w=0.42 ps=1.42
X28 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ad=5.8 l=12 as=5.8 ps=40.58 w=20 pd=40.58
X29 yon mb outn vss sky130_fd_pr__nfet_01v8_lvt
+ as=4.64 w=16 nf=1 l=0.5 ps=32.58 pd=32.58 ad=4.64
X30 tp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 as=0.1218 pd=1.42 w=0.42 l=20 ps=1.42 nf=1
X31 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ad=0.1218 ps=1.42 l=20 pd=1.42 as=0.1218 w=0.42
X32 sn itune rn4 mid sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 w=0.42 as=0.1218 ps=1.42 nf=1 ad=0.1218 l=20
X33 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 ps=1.42 pd=1.42 ad=0.1218 l=20 w=0.42 nf=1
X34 tn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 w=0.42 ad=0.1218 pd=1.42 as=0.1218 nf=1 l=20
X35 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 as=0.1218 ps=1.42 l=20 ad=0.1218 pd=1.42 nf=1
X36 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 ps=1.42 nf=1 w=0.42 ad=0.1218 pd=1.42 as=0.1218
X37 tp outp vss tp sky130_fd_pr__pfet_01v8_lvt
+ as=4.64 ps=32.58 nf=1 w=16 ad=4.64 l=4 pd=32.58
X38 vdd ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 w=0.42 nf=1 ad=0.1218 ps=1.42 as=0.1218 pd=1.42
X39 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ as=5.8 l=12 pd=40.58 nf=1 ad=5.8 w=20 ps=40.58
X40 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 nf=1 pd=1.42 ad=0.1218 ps=1.42 w=0.42 l=20
X41 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 nf=1 as=0.1218 w=0.42 pd=1.42 ps=1.42 ad=0.1218
X42 rp5 itune mid mid sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 as=0.1218 nf=1 ad=0.1218 ps=1.42 l=20 pd=1.42
X43 vdd ibias tp vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 nf=1 as=0.1218 pd=1.42 ps=1.42 w=0.42 ad=0.1218
X44 mb inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ w=20 ad=5.8 nf=1 pd=40.58 l=12 as=5.8 ps=40.58
X45 outp cmc ykp vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 w=1 ad=0.29 pd=2.58 l=0.5 as=0.29 ps=2.58
X46 vss cmc ykp vss sky130_fd_pr__nfet_01v8_lvt
+ as=0.1218 ps=1.42 w=0.42 nf=1 ad=0.1218 l=16 pd=1.42
X47 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ l=12 ad=5.8 ps=40.58 w=20 pd=40.58 nf=1 as=5.8
X48 vdd ibias tn vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 w=0.42 pd=1.42 ps=1.42 l=20 as=0.1218 ad=0.1218
X49 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 nf=1 l=20 as=0.1218 w=0.42 ad=0.1218 ps=1.42
X50 yop ma outp vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 pd=32.58 as=4.64 nf=1 l=0.5 ps=32.58 ad=4.64
X51 vdd ibias tp vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 nf=1 w=0.42 ad=0.1218 l=20 pd=1.42 ps=1.42
X52 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ad=0.1218 w=0.42 ps=1.42 l=20 as=0.1218 pd=1.42
X53 vdd ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 l=20 nf=1 ad=0.1218 pd=1.42 ps=1.42 w=0.42
X54 rn1 itune mid mid sky130_fd_pr__pfet_01v8_lvt
+ l=20 pd=1.42 w=0.42 nf=1 ad=0.1218 as=0.1218 ps=1.42
X55 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ nf=1 w=20 l=12 pd=40.58 ps=40.58 ad=5.8 as=5.8
X56 yop ma vss vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 ad=4.64 ps=32.58 nf=1 as=4.64 pd=32.58 l=16
X57 rn6 itune mid mid sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 l=20 nf=1 pd=1.42 ps=1.42 w=0.42 ad=0.1218
X58 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 l=20 ps=1.42 pd=1.42 as=0.1218 nf=1 w=0.42
X59 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 as=0.1218 nf=1 pd=1.42 ad=0.1218 w=0.42 l=20
X60 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 as=0.1218 pd=1.42 l=20 ps=1.42 nf=1 ad=0.1218
X61 sp itune rp5 mid sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 pd=1.42 ad=0.1218 as=0.1218 l=20 w=0.42 nf=1
X62 yon mb outn vss sky130_fd_pr__nfet_01v8_lvt
+ pd=32.58 as=4.64 ad=4.64 w=16 ps=32.58 nf=1 l=0.5
X63 tn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 ps=1.42 nf=1 as=0.1218 pd=1.42 w=0.42 ad=0.1218
X64 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 pd=1.42 l=20 as=0.1218 ad=0.1218 w=0.42 ps=1.42
X65 outn cmc ykn vss sky130_fd_pr__nfet_01v8_lvt
+ ad=0.29 l=0.5 ps=2.58 as=0.29 w=1 nf=1 pd=2.58
X66 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 nf=1 l=20 w=0.42 pd=1.42 ad=0.1218 ps=1.42
X67 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 ps=1.42 pd=1.42 nf=1 l=20 as=0.1218 ad=0.1218
X68 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ps=1.42 ad=0.1218 w=0.42 as=0.1218 l=20 pd=1.42
X69 sp inp ma sp sky130_fd_pr__pfet_01v8_lvt
+ as=5.8 l=12 w=20 nf=1 ad=5.8 pd=40.58 ps=40.58
X70 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 l=20 ad=0.1218 nf=1 w=0.42 pd=1.42 ps=1.42
X71 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 ad=0.1218 ps=1.42 pd=1.42 l=20 nf=1 w=0.42
X72 rn1 itune sn mid sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 pd=1.42 ad=0.1218 l=20 as=0.1218 ps=1.42 nf=1
X73 vdd ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 pd=1.42 l=20 as=0.1218 w=0.42 ps=1.42 ad=0.1218
X74 vdd ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 ps=1.42 nf=1 ad=0.1218 pd=1.42 l=20 as=0.1218
X75 vdd ibias ibias vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nf=1 w=0.42 l=20
X76 yop ma outp vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 ps=32.58 l=0.5 pd=32.58 as=4.64 ad=4.64 nf=1
X77 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 nf=1 ad=0.1218 w=0.42 ps=1.42 as=0.1218 pd=1.42
X78 vdd ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 w=0.42 nf=1 as=0.1218 l=20 ad=0.1218 pd=1.42
X79 mid itune rp1 mid sky130_fd_pr__pfet_01v8_lvt
+ l=20 w=0.42 pd=1.42 as=0.1218 nf=1 ps=1.42 ad=0.1218
X80 yop ma outp vss sky130_fd_pr__nfet_01v8_lvt
+ ad=4.64 pd=32.58 nf=1 ps=32.58 as=4.64 l=0.5 w=16
X81 tp outp vss tp sky130_fd_pr__pfet_01v8_lvt
+ ad=4.64 nf=1 l=4 w=16 ps=32.58 as=4.64 pd=32.58
X82 rr2 itune mid mid sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 ad=0.1218 pd=1.42 ps=1.42 l=20 nf=1 w=0.42
X83 vss outp tp tp sky130_fd_pr__pfet_01v8_lvt
+ l=4 as=4.64 ad=4.64 pd=32.58 w=16 nf=1 ps=32.58
X84 vdd ibias tn vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 l=20 pd=1.42 ps=1.42 ad=0.1218 w=0.42 as=0.1218
X85 ydp ma ma vss sky130_fd_pr__nfet_01v8_lvt
+ ad=4.64 l=0.5 ps=32.58 nf=1 as=4.64 w=16 pd=32.58
X86 ykp cmc outp vss sky130_fd_pr__nfet_01v8_lvt
+ ad=0.29 l=0.5 pd=2.58 w=1 ps=2.58 as=0.29 nf=1
X87 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 w=0.42 ps=1.42 pd=1.42 as=0.1218 ad=0.1218 l=20
X88 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 nf=1 w=0.42 as=0.1218 ad=0.1218 pd=1.42 l=20
X89 vss mb ydn vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 pd=32.58 nf=1 as=4.64 ad=4.64 l=16 w=16
X90 rr3 itune itune mid sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 w=0.42 ad=0.1218 pd=1.42 ps=1.42 l=20 nf=1
X91 ydn mb mb vss sky130_fd_pr__nfet_01v8_lvt
+ as=4.64 ps=32.58 pd=32.58 l=0.5 w=16 nf=1 ad=4.64
X92 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 l=20 ps=1.42 ad=0.1218 pd=1.42 nf=1 as=0.1218
X93 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 l=20 nf=1 pd=1.42 w=0.42 as=0.1218 ad=0.1218
X94 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ad=0.1218 ps=1.42 l=20 as=0.1218 nf=1 w=0.42
X95 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ps=1.42 w=0.42 ad=0.1218 as=0.1218 l=20 nf=1
X96 vdd ibias tp vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 l=20 nf=1 ps=1.42 pd=1.42 w=0.42 ad=0.1218
X97 sn inn mb sn sky130_fd_pr__pfet_01v8_lvt
+ pd=40.58 nf=1 ad=5.8 as=5.8 w=20 ps=40.58 l=12
X98 mb inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ ps=40.58 l=12 pd=40.58 w=20 ad=5.8 nf=1 as=5.8
X99 vss outn tn tn sky130_fd_pr__pfet_01v8_lvt
+ l=4 pd=32.58 nf=1 ps=32.58 ad=4.64 w=16 as=4.64
X100 vss outn tn tn sky130_fd_pr__pfet_01v8_lvt
+ as=4.64 l=4 ad=4.64 w=16 nf=1 pd=32.58 ps=32.58
X101 vdd ibias tn vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 ad=0.1218 pd=1.42 l=20 ps=1.42 as=0.1218 nf=1
X102 ydn mb vss vss sky130_fd_pr__nfet_01v8_lvt
+ ad=4.64 ps=32.58 l=16 pd=32.58 as=4.64 w=16 nf=1
X103 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 pd=1.42 ad=0.1218 ps=1.42 nf=1 w=0.42 as=0.1218
X104 tn outn vss tn sky130_fd_pr__pfet_01v8_lvt
+ ps=32.58 l=4 w=16 nf=1 ad=4.64 as=4.64 pd=32.58
X105 ycd cmo vss vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 as=0.1218 ad=0.1218 pd=1.42 ps=1.42 w=0.42 l=16
X106 yon mb vss vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 l=16 w=16 pd=32.58 as=4.64 ad=4.64 nf=1
X107 yop ma vss vss sky130_fd_pr__nfet_01v8_lvt
+ l=16 as=4.64 ps=32.58 w=16 pd=32.58 nf=1 ad=4.64
X108 sp itune rp4 mid sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ps=1.42 nf=1 ad=0.1218 l=20 as=0.1218 w=0.42
X109 ycd cmo cmo vss sky130_fd_pr__nfet_01v8_lvt
+ ad=0.29 as=0.29 l=0.5 w=1 nf=1 pd=2.58 ps=2.58
X110 vss outp tp tp sky130_fd_pr__pfet_01v8_lvt
+ w=16 pd=32.58 nf=1 ad=4.64 ps=32.58 l=4 as=4.64
X111 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 w=0.42 as=0.1218 ps=1.42 l=20 pd=1.42 ad=0.1218
X112 sn inn mb sn sky130_fd_pr__pfet_01v8_lvt
+ pd=40.58 nf=1 l=12 as=5.8 ad=5.8 ps=40.58 w=20
X113 vdd ibias tp vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 nf=1 ad=0.1218 l=20 w=0.42 pd=1.42 ps=1.42
X114 vss cmc ykp vss sky130_fd_pr__nfet_01v8_lvt
+ ps=1.42 ad=0.1218 pd=1.42 nf=1 l=16 w=0.42 as=0.1218
X115 vss outn tn tn sky130_fd_pr__pfet_01v8_lvt
+ pd=32.58 as=4.64 ps=32.58 nf=1 l=4 w=16 ad=4.64
X116 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 l=20 nf=1 as=0.1218 ps=1.42 w=0.42 ad=0.1218
X117 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 l=20 w=0.42 ps=1.42 nf=1 ad=0.1218 pd=1.42
X118 mb inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ ps=40.58 pd=40.58 as=5.8 l=12 nf=1 ad=5.8 w=20
X119 cmo vcm tp tp sky130_fd_pr__pfet_01v8_lvt
+ ps=32.58 pd=32.58 nf=1 w=16 as=4.64 ad=4.64 l=4
X120 vdd ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 pd=1.42 nf=1 ps=1.42 w=0.42 l=20 ad=0.1218
X121 mb inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ nf=1 as=5.8 l=12 pd=40.58 ad=5.8 ps=40.58 w=20
X122 vdd ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 ad=0.1218 as=0.1218 pd=1.42 l=20 ps=1.42 nf=1
X123 sn itune rn5 mid sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 pd=1.42 l=20 nf=1 w=0.42 ad=0.1218 as=0.1218
X124 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 pd=1.42 w=0.42 nf=1 ps=1.42 l=20 ad=0.1218
X125 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ pd=40.58 l=12 as=5.8 w=20 ps=40.58 ad=5.8 nf=1
X126 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 ps=1.42 pd=1.42 nf=1 w=0.42 ad=0.1218 as=0.1218
X127 vss mb yon vss sky130_fd_pr__nfet_01v8_lvt
+ pd=32.58 ad=4.64 l=16 ps=32.58 as=4.64 w=16 nf=1
X128 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 w=0.42 l=20 ps=1.42 nf=1 as=0.1218 ad=0.1218
X129 vdd ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 as=0.1218 pd=1.42 ad=0.1218 l=20 nf=1 ps=1.42
X130 sp itune rp1 mid sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 ad=0.1218 as=0.1218 pd=1.42 l=20 nf=1 ps=1.42
X131 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 l=20 as=0.1218 ad=0.1218 w=0.42 ps=1.42 nf=1
X132 vss outn tn tn sky130_fd_pr__pfet_01v8_lvt
+ ad=4.64 nf=1 as=4.64 w=16 pd=32.58 ps=32.58 l=4
X133 vdd ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 nf=1 ad=0.1218 w=0.42 pd=1.42 ps=1.42 as=0.1218
X134 vdd ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ps=1.42 ad=0.1218 as=0.1218 nf=1 w=0.42 l=20
X135 rn3 itune sn mid sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 w=0.42 ad=0.1218 ps=1.42 as=0.1218 l=20 nf=1
X136 ydn mb mb vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 ps=32.58 nf=1 ad=4.64 l=0.5 as=4.64 pd=32.58
X137 vdd ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 nf=1 ad=0.1218 as=0.1218 w=0.42 l=20 pd=1.42
X138 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 ps=1.42 pd=1.42 ad=0.1218 as=0.1218 w=0.42 nf=1
X139 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 nf=1 ps=1.42 l=20 as=0.1218 w=0.42 ad=0.1218
X140 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 as=0.1218 nf=1 pd=1.42 l=20 w=0.42 ad=0.1218
X141 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 as=0.1218 ad=0.1218 l=20 pd=1.42 ps=1.42 nf=1
X142 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 nf=1 ps=1.42 as=0.1218 pd=1.42 w=0.42 l=20
X143 mid itune rn3 mid sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 l=20 ps=1.42 w=0.42 nf=1 ad=0.1218 pd=1.42
X144 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 ad=0.1218 l=20 nf=1 ps=1.42 as=0.1218 pd=1.42
X145 mid itune rn2 mid sky130_fd_pr__pfet_01v8_lvt
+ l=20 ps=1.42 nf=1 as=0.1218 ad=0.1218 pd=1.42 w=0.42
X146 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 w=0.42 nf=1 as=0.1218 l=20 ad=0.1218 pd=1.42
X147 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 l=20 nf=1 ad=0.1218 as=0.1218 w=0.42 ps=1.42
X148 rr1 itune itune mid sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 w=0.42 as=0.1218 pd=1.42 ps=1.42 nf=1 l=20
X149 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 w=0.42 ps=1.42 pd=1.42 l=20 as=0.1218 nf=1
X150 yop ma vss vss sky130_fd_pr__nfet_01v8_lvt
+ pd=32.58 w=16 ps=32.58 nf=1 l=16 ad=4.64 as=4.64
X151 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 nf=1 w=0.42 pd=1.42 ps=1.42 as=0.1218 ad=0.1218
X152 vss mb ydn vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 pd=32.58 l=16 nf=1 w=16 ad=4.64 as=4.64
X153 rn6 itune sn mid sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 pd=1.42 as=0.1218 l=20 w=0.42 nf=1 ad=0.1218
X154 yon mb vss vss sky130_fd_pr__nfet_01v8_lvt
+ ad=4.64 nf=1 ps=32.58 as=4.64 l=16 w=16 pd=32.58
X155 vdd ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 w=0.42 pd=1.42 nf=1 l=20 ad=0.1218 as=0.1218
X156 vss mb ydn vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 as=4.64 pd=32.58 w=16 nf=1 l=16 ad=4.64
X157 mb inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ l=12 ps=40.58 pd=40.58 nf=1 ad=5.8 w=20 as=5.8
X158 sn inn mb sn sky130_fd_pr__pfet_01v8_lvt
+ as=5.8 l=12 pd=40.58 ps=40.58 ad=5.8 nf=1 w=20
X159 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 ps=1.42 l=20 w=0.42 as=0.1218 pd=1.42 nf=1
X160 vdd ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 ad=0.1218 pd=1.42 ps=1.42 w=0.42 as=0.1218 nf=1
X161 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 ad=0.1218 pd=1.42 nf=1 ps=1.42 w=0.42 as=0.1218
X162 vdd ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 as=0.1218 l=20 ps=1.42 ad=0.1218 w=0.42 nf=1
X163 mid itune rp4 mid sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 as=0.1218 ad=0.1218 ps=1.42 w=0.42 nf=1 l=20
X164 vss outn tn tn sky130_fd_pr__pfet_01v8_lvt
+ l=4 pd=32.58 as=4.64 ad=4.64 w=16 ps=32.58 nf=1
X165 sn inn mb sn sky130_fd_pr__pfet_01v8_lvt
+ as=5.8 ad=5.8 pd=40.58 ps=40.58 w=20 l=12 nf=1
X166 yon mb outn vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 w=16 ps=32.58 ad=4.64 l=0.5 as=4.64 pd=32.58
X167 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 nf=1 l=20 ad=0.1218 w=0.42 ps=1.42 pd=1.42
X168 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 l=20 ad=0.1218 ps=1.42 pd=1.42 as=0.1218 w=0.42
X169 yon mb vss vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 nf=1 pd=32.58 ad=4.64 ps=32.58 l=16 as=4.64
X170 vdd ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 l=20 nf=1 as=0.1218 w=0.42 ps=1.42 ad=0.1218
X171 rr3 itune mid mid sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 as=0.1218 nf=1 pd=1.42 l=20 ps=1.42 ad=0.1218
X172 vss outp tp tp sky130_fd_pr__pfet_01v8_lvt
+ w=16 nf=1 as=4.64 ps=32.58 ad=4.64 pd=32.58 l=4
X173 mb inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ w=20 nf=1 pd=40.58 l=12 ps=40.58 ad=5.8 as=5.8
X174 yop ma outp vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 ad=4.64 as=4.64 nf=1 ps=32.58 pd=32.58 l=0.5
X175 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 w=0.42 as=0.1218 ad=0.1218 ps=1.42 l=20 pd=1.42
X176 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ps=1.42 ad=0.1218 pd=1.42 l=20 as=0.1218 w=0.42
X177 vdd ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 w=0.42 nf=1 as=0.1218 pd=1.42 ad=0.1218 l=20
X178 sp itune rp6 mid sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ad=0.1218 nf=1 ps=1.42 as=0.1218 w=0.42 l=20
X179 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 as=0.1218 l=20 nf=1 pd=1.42 ps=1.42 w=0.42
X180 vdd ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 as=0.1218 ad=0.1218 nf=1 w=0.42 ps=1.42 pd=1.42
X181 tn outn vss tn sky130_fd_pr__pfet_01v8_lvt
+ as=4.64 ps=32.58 l=4 nf=1 w=16 pd=32.58 ad=4.64
X182 vss ma ydp vss sky130_fd_pr__nfet_01v8_lvt
+ l=16 w=16 nf=1 ad=4.64 ps=32.58 as=4.64 pd=32.58
X183 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 l=20 as=0.1218 pd=1.42 nf=1 ps=1.42 ad=0.1218
X184 vdd ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 ad=0.1218 w=0.42 nf=1 pd=1.42 ps=1.42 as=0.1218
X185 vss outp tp tp sky130_fd_pr__pfet_01v8_lvt
+ ps=32.58 w=16 nf=1 pd=32.58 as=4.64 ad=4.64 l=4
X186 vdd ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 nf=1 l=20 as=0.1218 ad=0.1218 pd=1.42 w=0.42
X187 ydp ma vss vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 nf=1 pd=32.58 l=16 as=4.64 w=16 ad=4.64
X188 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 as=0.1218 w=0.42 l=20 pd=1.42 ad=0.1218 nf=1
X189 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 l=20 pd=1.42 nf=1 w=0.42 ps=1.42 as=0.1218
X190 tn vcm cmo tn sky130_fd_pr__pfet_01v8_lvt
+ l=4 ad=4.64 nf=1 as=4.64 ps=32.58 w=16 pd=32.58
X191 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 l=20 ps=1.42 w=0.42 ad=0.1218 nf=1 as=0.1218
X192 vdd ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 l=20 w=0.42
X193 vdd ibias tn vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 w=0.42 l=20 nf=1 pd=1.42 ps=1.42 ad=0.1218
X194 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 pd=1.42 ps=1.42 l=20 w=0.42 nf=1 ad=0.1218
X195 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 l=20 as=0.1218 w=0.42 ad=0.1218 ps=1.42 pd=1.42
X196 tn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 l=20 w=0.42 ad=0.1218 as=0.1218 pd=1.42 nf=1
X197 rp2 itune mid mid sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ad=0.1218 as=0.1218 w=0.42 nf=1 l=20 ps=1.42
X198 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 as=0.1218 l=20 ps=1.42 w=0.42 ad=0.1218 pd=1.42
X199 ydn mb mb vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 ps=32.58 nf=1 pd=32.58 as=4.64 ad=4.64 l=0.5
X200 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 ad=0.1218 nf=1 l=20 w=0.42 pd=1.42 ps=1.42
X201 vdd ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 nf=1 as=0.1218 ps=1.42 pd=1.42 w=0.42 ad=0.1218
X202 sn inn mb sn sky130_fd_pr__pfet_01v8_lvt
+ l=12 pd=40.58 nf=1 ps=40.58 ad=5.8 as=5.8 w=20
X203 vss ma ydp vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 ad=4.64 l=16 pd=32.58 w=16 ps=32.58 as=4.64
X204 vdd ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 pd=1.42 ad=0.1218 ps=1.42 as=0.1218 nf=1 w=0.42
X205 vdd ibias ibias vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 w=0.42 ad=0.1218 as=0.1218 ps=1.42 nf=1 l=20
X206 vdd ibias tp vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 ad=0.1218 l=20 as=0.1218 w=0.42 pd=1.42 nf=1
X207 vss outn tn tn sky130_fd_pr__pfet_01v8_lvt
+ as=4.64 ad=4.64 w=16 nf=1 l=4 ps=32.58 pd=32.58
X208 mb mb ydn vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 as=4.64 pd=32.58 w=16 nf=1 ad=4.64 l=0.5
X209 ydp ma vss vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 as=4.64 w=16 ad=4.64 nf=1 pd=32.58 l=16
X210 rn5 itune mid mid sky130_fd_pr__pfet_01v8_lvt
+ nf=1 w=0.42 pd=1.42 ad=0.1218 ps=1.42 as=0.1218 l=20
X211 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 ps=1.42 w=0.42 nf=1 as=0.1218 ad=0.1218 pd=1.42
X212 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 pd=1.42 ad=0.1218 ps=1.42 w=0.42 nf=1 l=20
X213 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 nf=1 ad=0.1218 ps=1.42 l=20 as=0.1218 w=0.42
X214 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 w=0.42 ad=0.1218 nf=1 pd=1.42 as=0.1218 l=20
X215 tp outp vss tp sky130_fd_pr__pfet_01v8_lvt
+ as=4.64 pd=32.58 ps=32.58 ad=4.64 w=16 l=4 nf=1
X216 rn4 itune mid mid sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ps=1.42 w=0.42 pd=1.42 l=20 as=0.1218 ad=0.1218
X217 vdd ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 l=20 w=0.42 ps=1.42 ad=0.1218 pd=1.42 as=0.1218
X218 yop ma vss vss sky130_fd_pr__nfet_01v8_lvt
+ ad=4.64 ps=32.58 pd=32.58 w=16 l=16 as=4.64 nf=1
X219 ma ma ydp vss sky130_fd_pr__nfet_01v8_lvt
+ as=4.64 nf=1 ps=32.58 w=16 l=0.5 ad=4.64 pd=32.58
X220 vdd ibias tp vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 as=0.1218 nf=1 ad=0.1218 w=0.42 l=20 pd=1.42
X221 vdd ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 w=0.42 as=0.1218 nf=1 l=20 ad=0.1218 pd=1.42
X222 sp inp ma sp sky130_fd_pr__pfet_01v8_lvt
+ l=12 ad=5.8 nf=1 ps=40.58 pd=40.58 as=5.8 w=20
X223 vss inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ ad=5.8 as=5.8 pd=40.58 nf=1 ps=40.58 l=12 w=20
X224 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 w=0.42 l=20 ps=1.42 pd=1.42 as=0.1218 ad=0.1218
X225 tp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 nf=1 w=0.42 as=0.1218 l=20 ad=0.1218 ps=1.42
X226 tp outp vss tp sky130_fd_pr__pfet_01v8_lvt
+ ad=4.64 as=4.64 ps=32.58 w=16 l=4 pd=32.58 nf=1
X227 vdd ibias tn vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ps=1.42 as=0.1218 ad=0.1218 l=20 nf=1 w=0.42
X228 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 l=20 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
X229 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ pd=40.58 l=12 nf=1 w=20 ad=5.8 as=5.8 ps=40.58
X230 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
X231 sp inp sp sp sky130_fd_pr__pfet_01v8_lvt w=1 l=1
X232 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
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
