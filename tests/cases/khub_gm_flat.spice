* khub_gm as extracted: flat, devices renumbered
.subckt khub_gm vdd vss inp inn outp outn vcm ibias itune cmo cmc
X0 tp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 pd=1.42 ps=1.42 nf=1 ad=0.1218 w=0.42 l=20
X1 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 l=20 w=0.42 as=0.1218 nf=1 ps=1.42 pd=1.42
X2 rn5 itune mid mid sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 l=20 pd=1.42 as=0.1218 nf=1 ad=0.1218 w=0.42
X3 sn inn mb sn sky130_fd_pr__pfet_01v8_lvt
+ w=20 ps=40.58 as=5.8 l=12 ad=5.8 nf=1 pd=40.58
X4 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ w=20 as=5.8 ad=5.8 nf=1 l=12 ps=40.58 pd=40.58
X5 rp4 itune sp mid sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 w=0.42 nf=1 as=0.1218 l=20 pd=1.42 ps=1.42
X6 itune itune rr3 mid sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 ad=0.1218 pd=1.42 ps=1.42 nf=1 w=0.42 l=20
X7 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ps=1.42 ad=0.1218 w=0.42 l=20 as=0.1218 nf=1
X8 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ps=1.42 nf=1 ad=0.1218 l=20 as=0.1218 w=0.42
X9 vss mb ydn vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 ad=4.64 nf=1 l=16 as=4.64 pd=32.58 w=16
X10 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ad=0.1218 nf=1 as=0.1218 w=0.42 ps=1.42 l=20
X11 sp itune rp6 mid sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 w=0.42 l=20 as=0.1218 nf=1 ps=1.42 pd=1.42
X12 ykp cmc outp vss sky130_fd_pr__nfet_01v8_lvt
+ pd=2.58 nf=1 ad=0.29 l=0.5 as=0.29 w=1 ps=2.58
X13 sp inp vss sp sky130_fd_pr__pfet_01v8_lvt
+ ps=40.58 nf=1 as=5.8 pd=40.58 l=12 ad=5.8 w=20
X14 sn itune rn3 mid sky130_fd_pr__pfet_01v8_lvt
+ l=20 w=0.42 pd=1.42 ps=1.42 as=0.1218 nf=1 ad=0.1218
X15 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 as=0.1218 l=20 ad=0.1218 nf=1 ps=1.42 pd=1.42
X16 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 pd=1.42 as=0.1218 nf=1 ps=1.42 l=20 w=0.42
X17 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ w=20 nf=1 pd=40.58 as=5.8 ad=5.8 l=12 ps=40.58
X18 vdd ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 w=0.42 as=0.1218 nf=1 ps=1.42 l=20 ad=0.1218
X19 ykn cmc vss vss sky130_fd_pr__nfet_01v8_lvt
+ w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 nf=1 pd=1.42
X20 yon mb outn vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 pd=32.58 nf=1 ad=4.64 l=0.5 ps=32.58 as=4.64
X21 sp inp ma sp sky130_fd_pr__pfet_01v8_lvt
+ as=5.8 ad=5.8 nf=1 ps=40.58 w=20 l=12 pd=40.58
X22 mid itune rp2 mid sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ad=0.1218 as=0.1218 l=20 pd=1.42 ps=1.42 w=0.42
X23 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ps=1.42 nf=1 w=0.42 l=20 ad=0.1218 as=0.1218
X24 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ w=20 nf=1 ps=40.58 pd=40.58 as=5.8 ad=5.8 l=12
X25 tp outp vss tp sky130_fd_pr__pfet_01v8_lvt
+ nf=1 as=4.64 w=16 pd=32.58 l=4 ps=32.58 ad=4.64
X26 rn6 itune sn mid sky130_fd_pr__pfet_01v8_lvt
+ l=20 pd=1.42 ad=0.1218 as=0.1218 nf=1 w=0.42 ps=1.42
X27 vdd ibias tn vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 l=20 as=0.1218 pd=1.42 ad=0.1218 w=0.42 ps=1.42
X28 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ad=5.8 l=12 as=5.8 ps=40.58 w=20 pd=40.58
X29 yon mb outn vss sky130_fd_pr__nfet_01v8_lvt
+ as=4.64 w=16 nf=1 l=0.5 ps=32.58 pd=32.58 ad=4.64
X30 mb mb ydn vss sky130_fd_pr__nfet_01v8_lvt
+ ad=4.64 as=4.64 pd=32.58 w=16 l=0.5 ps=32.58 nf=1
X31 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ad=0.1218 ps=1.42 l=20 pd=1.42 as=0.1218 w=0.42
X32 vss cmc ykn vss sky130_fd_pr__nfet_01v8_lvt
+ pd=1.42 w=0.42 as=0.1218 ps=1.42 nf=1 ad=0.1218 l=16
X33 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 ps=1.42 pd=1.42 ad=0.1218 l=20 w=0.42 nf=1
X34 tn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 w=0.42 ad=0.1218 pd=1.42 as=0.1218 nf=1 l=20
X35 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 as=0.1218 ps=1.42 l=20 ad=0.1218 pd=1.42 nf=1
X36 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 ps=1.42 nf=1 w=0.42 ad=0.1218 pd=1.42 as=0.1218
X37 rp5 itune mid mid sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 ps=1.42 nf=1 w=0.42 ad=0.1218 l=20 pd=1.42
X38 tp outp vss tp sky130_fd_pr__pfet_01v8_lvt
+ l=4 w=16 nf=1 ad=4.64 ps=32.58 as=4.64 pd=32.58
X39 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ as=5.8 l=12 pd=40.58 nf=1 ad=5.8 w=20 ps=40.58
X40 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 nf=1 pd=1.42 ad=0.1218 ps=1.42 w=0.42 l=20
X41 outn cmc ykn vss sky130_fd_pr__nfet_01v8_lvt
+ l=0.5 nf=1 as=0.29 w=1 pd=2.58 ps=2.58 ad=0.29
X42 vdd ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 as=0.1218 nf=1 ad=0.1218 ps=1.42 l=20 pd=1.42
X43 vdd ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 nf=1 as=0.1218 pd=1.42 ps=1.42 w=0.42 ad=0.1218
X44 itune itune rr2 mid sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 ad=0.1218 nf=1 pd=1.42 l=20 as=0.1218 ps=1.42
X45 rp1 itune sp mid sky130_fd_pr__pfet_01v8_lvt
+ nf=1 w=0.42 ad=0.1218 pd=1.42 l=20 as=0.1218 ps=1.42
X46 mid itune rr1 mid sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 ps=1.42 w=0.42 nf=1 ad=0.1218 l=20 pd=1.42
X47 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ l=12 ad=5.8 ps=40.58 w=20 pd=40.58 nf=1 as=5.8
X48 vss mb ydn vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 w=16 pd=32.58 ps=32.58 l=16 as=4.64 ad=4.64
X49 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 nf=1 l=20 as=0.1218 w=0.42 ad=0.1218 ps=1.42
X50 vdd ibias tn vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 pd=1.42 as=0.1218 nf=1 l=20 ps=1.42 ad=0.1218
X51 sp itune rp2 mid sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 nf=1 w=0.42 ad=0.1218 l=20 pd=1.42 ps=1.42
X52 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ad=0.1218 w=0.42 ps=1.42 l=20 as=0.1218 pd=1.42
X53 ydp ma ma vss sky130_fd_pr__nfet_01v8_lvt
+ as=4.64 l=0.5 nf=1 ad=4.64 pd=32.58 ps=32.58 w=16
X54 sn itune rn1 mid sky130_fd_pr__pfet_01v8_lvt
+ l=20 pd=1.42 w=0.42 nf=1 ad=0.1218 as=0.1218 ps=1.42
X55 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ nf=1 w=20 l=12 pd=40.58 ps=40.58 ad=5.8 as=5.8
X56 outp ma yop vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 ad=4.64 ps=32.58 nf=1 as=4.64 pd=32.58 l=0.5
X57 vss cmo ycd vss sky130_fd_pr__nfet_01v8_lvt
+ as=0.1218 l=16 nf=1 pd=1.42 ps=1.42 w=0.42 ad=0.1218
X58 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 l=20 ps=1.42 pd=1.42 as=0.1218 nf=1 w=0.42
X59 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 as=0.1218 nf=1 pd=1.42 ad=0.1218 w=0.42 l=20
X60 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 as=0.1218 pd=1.42 l=20 ps=1.42 nf=1 ad=0.1218
X61 rp4 itune mid mid sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 pd=1.42 ad=0.1218 as=0.1218 l=20 w=0.42 nf=1
X62 vdd ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 as=0.1218 ad=0.1218 w=0.42 ps=1.42 nf=1 l=20
X63 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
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
X72 mid itune rp6 mid sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 pd=1.42 ad=0.1218 l=20 as=0.1218 ps=1.42 nf=1
X73 vdd ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 pd=1.42 l=20 as=0.1218 w=0.42 ps=1.42 ad=0.1218
X74 vss ma yop vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 ps=32.58 nf=1 ad=4.64 pd=32.58 l=16 as=4.64
X75 vdd ibias ibias vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nf=1 w=0.42 l=20
X76 sn inn mb sn sky130_fd_pr__pfet_01v8_lvt
+ w=20 ps=40.58 l=12 pd=40.58 as=5.8 ad=5.8 nf=1
X77 ma ma ydp vss sky130_fd_pr__nfet_01v8_lvt
+ l=0.5 nf=1 ad=4.64 w=16 ps=32.58 as=4.64 pd=32.58
X78 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 w=0.42 nf=1 as=0.1218 l=20 ad=0.1218 pd=1.42
X79 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 w=0.42 pd=1.42 as=0.1218 nf=1 ps=1.42 ad=0.1218
X80 sn inn ma sn sky130_fd_pr__pfet_01v8_lvt
+ ad=5.8 pd=40.58 nf=1 ps=40.58 as=5.8 l=12 w=20
X81 vss mb ydn vss sky130_fd_pr__nfet_01v8_lvt
+ ad=4.64 nf=1 l=16 w=16 ps=32.58 as=4.64 pd=32.58
X82 vss outp tp tp sky130_fd_pr__pfet_01v8_lvt
+ as=4.64 ad=4.64 pd=32.58 ps=32.58 l=4 nf=1 w=16
X83 itune itune rr1 mid sky130_fd_pr__pfet_01v8_lvt
+ l=20 as=0.1218 ad=0.1218 pd=1.42 w=0.42 nf=1 ps=1.42
X84 tn outn vss tn sky130_fd_pr__pfet_01v8_lvt
+ nf=1 l=4 pd=32.58 ps=32.58 ad=4.64 w=16 as=4.64
X85 tn vcm cmo tn sky130_fd_pr__pfet_01v8_lvt
+ ad=4.64 l=4 ps=32.58 nf=1 as=4.64 w=16 pd=32.58
X86 vdd ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 l=20 pd=1.42 w=0.42 ps=1.42 as=0.1218 nf=1
X87 vdd ibias tn vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 w=0.42 ps=1.42 pd=1.42 as=0.1218 ad=0.1218 l=20
X88 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 nf=1 w=0.42 as=0.1218 ad=0.1218 pd=1.42 l=20
X89 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 pd=1.42 nf=1 as=0.1218 ad=0.1218 l=20 w=0.42
X90 yop ma outp vss sky130_fd_pr__nfet_01v8_lvt
+ as=4.64 w=16 ad=4.64 pd=32.58 ps=32.58 l=0.5 nf=1
X91 tn outn vss tn sky130_fd_pr__pfet_01v8_lvt
+ as=4.64 ps=32.58 pd=32.58 l=4 w=16 nf=1 ad=4.64
X92 ydn mb mb vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 l=0.5 ps=32.58 ad=4.64 pd=32.58 nf=1 as=4.64
X93 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 l=20 nf=1 pd=1.42 w=0.42 as=0.1218 ad=0.1218
X94 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ad=0.1218 ps=1.42 l=20 as=0.1218 nf=1 w=0.42
X95 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ps=1.42 w=0.42 ad=0.1218 as=0.1218 l=20 nf=1
X96 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 l=20 nf=1 ps=1.42 pd=1.42 w=0.42 ad=0.1218
X97 vdd ibias tp vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 nf=1 ad=0.1218 as=0.1218 w=0.42 ps=1.42 l=20
X98 mb inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ ps=40.58 l=12 pd=40.58 w=20 ad=5.8 nf=1 as=5.8
X99 vss inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ l=12 pd=40.58 nf=1 ps=40.58 ad=5.8 w=20 as=5.8
X100 vss outn tn tn sky130_fd_pr__pfet_01v8_lvt
+ as=4.64 l=4 ad=4.64 w=16 nf=1 pd=32.58 ps=32.58
X101 vss ma ydp vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 ad=4.64 pd=32.58 l=16 ps=32.58 as=4.64 nf=1
X102 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 ps=1.42 l=20 pd=1.42 as=0.1218 w=0.42 nf=1
X103 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 pd=1.42 ad=0.1218 ps=1.42 nf=1 w=0.42 as=0.1218
X104 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 l=20 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42
X105 vss outp tp tp sky130_fd_pr__pfet_01v8_lvt
+ nf=1 as=4.64 ad=4.64 pd=32.58 ps=32.58 w=16 l=4
X106 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 l=20 w=0.42 pd=1.42 as=0.1218 ad=0.1218 nf=1
X107 yon mb vss vss sky130_fd_pr__nfet_01v8_lvt
+ l=16 as=4.64 ps=32.58 w=16 pd=32.58 nf=1 ad=4.64
X108 yop ma outp vss sky130_fd_pr__nfet_01v8_lvt
+ pd=32.58 ps=32.58 nf=1 ad=4.64 l=0.5 as=4.64 w=16
X109 sp itune rp3 mid sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 as=0.1218 l=20 w=0.42 nf=1 pd=1.42 ps=1.42
X110 cmo cmo ycd vss sky130_fd_pr__nfet_01v8_lvt
+ w=1 pd=2.58 nf=1 ad=0.29 ps=2.58 l=0.5 as=0.29
X111 ydn mb mb vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 w=16 as=4.64 ps=32.58 l=0.5 pd=32.58 ad=4.64
X112 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 nf=1 l=20 as=0.1218 ad=0.1218 ps=1.42 w=0.42
X113 sn inn mb sn sky130_fd_pr__pfet_01v8_lvt
+ as=5.8 nf=1 ad=5.8 l=12 w=20 pd=40.58 ps=40.58
X114 yon mb outn vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 ad=4.64 pd=32.58 nf=1 l=0.5 w=16 as=4.64
X115 ykp cmc vss vss sky130_fd_pr__nfet_01v8_lvt
+ pd=1.42 as=0.1218 ps=1.42 nf=1 l=16 w=0.42 ad=0.1218
X116 tn outn vss tn sky130_fd_pr__pfet_01v8_lvt
+ pd=32.58 l=4 nf=1 as=4.64 ps=32.58 w=16 ad=4.64
X117 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 l=20 w=0.42 ps=1.42 nf=1 ad=0.1218 pd=1.42
X118 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ ps=40.58 pd=40.58 as=5.8 l=12 nf=1 ad=5.8 w=20
X119 mb inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ ps=40.58 pd=40.58 nf=1 w=20 as=5.8 ad=5.8 l=12
X120 tp vcm cmo tp sky130_fd_pr__pfet_01v8_lvt
+ as=4.64 pd=32.58 nf=1 ps=32.58 w=16 l=4 ad=4.64
X121 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 as=0.1218 l=20 pd=1.42 ad=0.1218 ps=1.42 w=0.42
X122 sn inn mb sn sky130_fd_pr__pfet_01v8_lvt
+ w=20 ad=5.8 as=5.8 pd=40.58 l=12 ps=40.58 nf=1
X123 vdd ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 pd=1.42 l=20 nf=1 w=0.42 ad=0.1218 as=0.1218
X124 rn4 itune sn mid sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 pd=1.42 w=0.42 nf=1 ps=1.42 l=20 ad=0.1218
X125 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 l=20 as=0.1218 w=0.42 ps=1.42 ad=0.1218 nf=1
X126 vdd ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 ps=1.42 pd=1.42 nf=1 w=0.42 ad=0.1218 as=0.1218
X127 tp outp vss tp sky130_fd_pr__pfet_01v8_lvt
+ pd=32.58 ad=4.64 l=4 ps=32.58 as=4.64 w=16 nf=1
X128 vdd ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 w=0.42 l=20 ps=1.42 nf=1 as=0.1218 ad=0.1218
X129 vdd ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 as=0.1218 pd=1.42 ad=0.1218 l=20 nf=1 ps=1.42
X130 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 ad=0.1218 as=0.1218 pd=1.42 l=20 nf=1 ps=1.42
X131 tn outn vss tn sky130_fd_pr__pfet_01v8_lvt
+ pd=32.58 l=4 as=4.64 ad=4.64 w=16 ps=32.58 nf=1
X132 mb inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ ad=5.8 nf=1 as=5.8 w=20 pd=40.58 ps=40.58 l=12
X133 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 nf=1 ad=0.1218 w=0.42 pd=1.42 ps=1.42 as=0.1218
X134 tn outn vss tn sky130_fd_pr__pfet_01v8_lvt
+ pd=32.58 ps=32.58 ad=4.64 as=4.64 nf=1 w=16 l=4
X135 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 w=0.42 ad=0.1218 ps=1.42 as=0.1218 l=20 nf=1
X136 yop ma outp vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 ps=32.58 nf=1 ad=4.64 l=0.5 as=4.64 pd=32.58
X137 sn itune rn2 mid sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 nf=1 ad=0.1218 as=0.1218 w=0.42 l=20 pd=1.42
X138 vss outp tp tp sky130_fd_pr__pfet_01v8_lvt
+ l=4 ps=32.58 pd=32.58 ad=4.64 as=4.64 w=16 nf=1
X139 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 nf=1 ps=1.42 l=20 as=0.1218 w=0.42 ad=0.1218
X140 mb inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ ps=40.58 as=5.8 nf=1 pd=40.58 l=12 w=20 ad=5.8
X141 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 as=0.1218 ad=0.1218 l=20 pd=1.42 ps=1.42 nf=1
X142 vdd ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 nf=1 ps=1.42 as=0.1218 pd=1.42 w=0.42 l=20
X143 vss outp tp tp sky130_fd_pr__pfet_01v8_lvt
+ as=4.64 l=4 ps=32.58 w=16 nf=1 ad=4.64 pd=32.58
X144 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 ad=0.1218 l=20 nf=1 ps=1.42 as=0.1218 pd=1.42
X145 mid itune rn2 mid sky130_fd_pr__pfet_01v8_lvt
+ l=20 ps=1.42 nf=1 as=0.1218 ad=0.1218 pd=1.42 w=0.42
X146 vdd ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 w=0.42 nf=1 as=0.1218 l=20 ad=0.1218 pd=1.42
X147 mid itune rn1 mid sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 l=20 nf=1 ad=0.1218 as=0.1218 w=0.42 ps=1.42
X148 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 w=0.42 as=0.1218 pd=1.42 ps=1.42 nf=1 l=20
X149 vss outp tp tp sky130_fd_pr__pfet_01v8_lvt
+ ad=4.64 w=16 ps=32.58 pd=32.58 l=4 as=4.64 nf=1
X150 mid itune rn6 mid sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 w=0.42 ps=1.42 nf=1 l=20 ad=0.1218 as=0.1218
X151 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 nf=1 w=0.42 pd=1.42 ps=1.42 as=0.1218 ad=0.1218
X152 vss ma yop vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 pd=32.58 l=16 nf=1 w=16 ad=4.64 as=4.64
X153 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 pd=1.42 as=0.1218 l=20 w=0.42 nf=1 ad=0.1218
X154 ydn mb vss vss sky130_fd_pr__nfet_01v8_lvt
+ ad=4.64 nf=1 ps=32.58 as=4.64 l=16 w=16 pd=32.58
X155 sn itune rn5 mid sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 w=0.42 pd=1.42 nf=1 l=20 ad=0.1218 as=0.1218
X156 vss mb yon vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 as=4.64 pd=32.58 w=16 nf=1 l=16 ad=4.64
X157 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 ps=1.42 pd=1.42 nf=1 ad=0.1218 w=0.42 as=0.1218
X158 vss cmc ykp vss sky130_fd_pr__nfet_01v8_lvt
+ as=0.1218 l=16 pd=1.42 ps=1.42 ad=0.1218 nf=1 w=0.42
X159 mb inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ ad=5.8 ps=40.58 l=12 w=20 as=5.8 pd=40.58 nf=1
X160 sn inn mb sn sky130_fd_pr__pfet_01v8_lvt
+ l=12 ad=5.8 pd=40.58 ps=40.58 w=20 as=5.8 nf=1
X161 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 ad=0.1218 pd=1.42 nf=1 ps=1.42 w=0.42 as=0.1218
X162 vdd ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 as=0.1218 l=20 ps=1.42 ad=0.1218 w=0.42 nf=1
X163 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 as=0.1218 ad=0.1218 ps=1.42 w=0.42 nf=1 l=20
X164 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 pd=1.42 as=0.1218 ad=0.1218 w=0.42 ps=1.42 nf=1
X165 rp3 itune mid mid sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 ad=0.1218 pd=1.42 ps=1.42 w=0.42 l=20 nf=1
X166 tn outn vss tn sky130_fd_pr__pfet_01v8_lvt
+ nf=1 w=16 ps=32.58 ad=4.64 l=4 as=4.64 pd=32.58
X167 mb inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ as=5.8 nf=1 l=12 ad=5.8 w=20 ps=40.58 pd=40.58
X168 yon mb outn vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 l=0.5 ad=4.64 ps=32.58 pd=32.58 as=4.64 w=16
X169 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 nf=1 pd=1.42 ad=0.1218 ps=1.42 l=20 as=0.1218
X170 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 l=20 nf=1 as=0.1218 w=0.42 ps=1.42 ad=0.1218
X171 yon mb vss vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 as=4.64 nf=1 pd=32.58 l=16 ps=32.58 ad=4.64
X172 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 nf=1 as=0.1218 ps=1.42 ad=0.1218 pd=1.42 l=20
X173 rr2 itune mid mid sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 nf=1 pd=1.42 l=20 ps=1.42 ad=0.1218 as=0.1218
X174 vdd ibias tp vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 ad=0.1218 as=0.1218 nf=1 ps=1.42 pd=1.42 l=20
X175 mb inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ nf=1 w=20 as=5.8 ad=5.8 ps=40.58 l=12 pd=40.58
X176 ma ma ydp vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 ps=32.58 ad=4.64 pd=32.58 l=0.5 as=4.64 w=16
X177 vdd ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 w=0.42 nf=1 as=0.1218 pd=1.42 ad=0.1218 l=20
X178 vdd ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ad=0.1218 nf=1 ps=1.42 as=0.1218 w=0.42 l=20
X179 vdd ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 as=0.1218 l=20 nf=1 pd=1.42 ps=1.42 w=0.42
X180 sp itune rp5 mid sky130_fd_pr__pfet_01v8_lvt
+ l=20 as=0.1218 ad=0.1218 nf=1 w=0.42 ps=1.42 pd=1.42
X181 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 ps=1.42 l=20 nf=1 w=0.42 pd=1.42 ad=0.1218
X182 vdd ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 w=0.42 nf=1 ad=0.1218 ps=1.42 as=0.1218 pd=1.42
X183 vss outn tn tn sky130_fd_pr__pfet_01v8_lvt
+ w=16 l=4 as=4.64 pd=32.58 nf=1 ps=32.58 ad=4.64
X184 vss ma ydp vss sky130_fd_pr__nfet_01v8_lvt
+ l=16 ad=4.64 w=16 nf=1 pd=32.58 ps=32.58 as=4.64
X185 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 w=0.42 nf=1 pd=1.42 as=0.1218 ad=0.1218 l=20
X186 vdd ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 nf=1 l=20 as=0.1218 ad=0.1218 pd=1.42 w=0.42
X187 tp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 nf=1 pd=1.42 l=20 as=0.1218 w=0.42 ad=0.1218
X188 vdd ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 as=0.1218 w=0.42 l=20 pd=1.42 ad=0.1218 nf=1
X189 rr3 itune mid mid sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 l=20 pd=1.42 nf=1 w=0.42 ps=1.42 as=0.1218
X190 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 ad=0.1218 nf=1 as=0.1218 ps=1.42 w=0.42 pd=1.42
X191 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 l=20 ps=1.42 w=0.42 ad=0.1218 nf=1 as=0.1218
X192 vdd ibias tn vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 l=20 w=0.42
X193 vdd ibias ibias vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 w=0.42 l=20 nf=1 pd=1.42 ps=1.42 ad=0.1218
X194 vdd ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 pd=1.42 ps=1.42 l=20 w=0.42 nf=1 ad=0.1218
X195 vdd ibias tn vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 l=20 as=0.1218 w=0.42 ad=0.1218 ps=1.42 pd=1.42
X196 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 l=20 w=0.42 ad=0.1218 as=0.1218 pd=1.42 nf=1
X197 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ad=0.1218 as=0.1218 w=0.42 nf=1 l=20 ps=1.42
X198 tn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 as=0.1218 l=20 ps=1.42 w=0.42 ad=0.1218 pd=1.42
X199 rp1 itune mid mid sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 ps=1.42 nf=1 pd=1.42 as=0.1218 ad=0.1218 l=20
X200 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 ad=0.1218 nf=1 l=20 w=0.42 pd=1.42 ps=1.42
X201 ykp cmc outp vss sky130_fd_pr__nfet_01v8_lvt
+ l=0.5 nf=1 as=0.29 ps=2.58 pd=2.58 w=1 ad=0.29
X202 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 pd=1.42 nf=1 ps=1.42 ad=0.1218 as=0.1218 w=0.42
X203 vdd ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ad=0.1218 l=20 pd=1.42 w=0.42 ps=1.42 as=0.1218
X204 sn inn mb sn sky130_fd_pr__pfet_01v8_lvt
+ l=12 pd=40.58 ad=5.8 ps=40.58 as=5.8 nf=1 w=20
X205 vss ma ydp vss sky130_fd_pr__nfet_01v8_lvt
+ pd=32.58 w=16 ad=4.64 as=4.64 ps=32.58 nf=1 l=16
X206 vdd ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 ad=0.1218 l=20 as=0.1218 w=0.42 pd=1.42 nf=1
X207 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 ad=0.1218 w=0.42 nf=1 l=20 ps=1.42 pd=1.42
X208 tp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 as=0.1218 pd=1.42 w=0.42 nf=1 ad=0.1218 l=20
X209 vss outn tn tn sky130_fd_pr__pfet_01v8_lvt
+ ps=32.58 as=4.64 w=16 ad=4.64 nf=1 pd=32.58 l=4
X210 ydn mb mb vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 w=16 pd=32.58 ad=4.64 ps=32.58 as=4.64 l=0.5
X211 ydp ma vss vss sky130_fd_pr__nfet_01v8_lvt
+ l=16 ps=32.58 w=16 nf=1 as=4.64 ad=4.64 pd=32.58
X212 mid itune rn4 mid sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 pd=1.42 ad=0.1218 ps=1.42 w=0.42 nf=1 l=20
X213 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 nf=1 ad=0.1218 ps=1.42 l=20 as=0.1218 w=0.42
X214 yop ma vss vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 w=16 ad=4.64 nf=1 pd=32.58 as=4.64 l=16
X215 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 pd=1.42 ps=1.42 ad=0.1218 w=0.42 l=20 nf=1
X216 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ps=1.42 w=0.42 pd=1.42 l=20 as=0.1218 ad=0.1218
X217 vdd ibias tp vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 l=20 w=0.42 ps=1.42 ad=0.1218 pd=1.42 as=0.1218
X218 mid itune rn3 mid sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 ps=1.42 pd=1.42 w=0.42 l=20 as=0.1218 nf=1
X219 yon mb vss vss sky130_fd_pr__nfet_01v8_lvt
+ as=4.64 nf=1 ps=32.58 w=16 l=16 ad=4.64 pd=32.58
X220 vss ma yop vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 as=4.64 nf=1 ad=4.64 w=16 l=16 pd=32.58
X221 ydp ma ma vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 w=16 as=4.64 nf=1 l=0.5 ad=4.64 pd=32.58
X222 vdd ibias tp vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 ad=0.1218 nf=1 ps=1.42 pd=1.42 as=0.1218 w=0.42
X223 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 as=0.1218 pd=1.42 nf=1 ps=1.42 l=20 w=0.42
X224 sp inp ma sp sky130_fd_pr__pfet_01v8_lvt
+ nf=1 w=20 l=12 ps=40.58 pd=40.58 as=5.8 ad=5.8
X225 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 nf=1 w=0.42 as=0.1218 l=20 ad=0.1218 ps=1.42
X226 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 as=0.1218 ps=1.42 w=0.42 l=20 pd=1.42 nf=1
X227 vdd ibias tp vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ps=1.42 as=0.1218 ad=0.1218 l=20 nf=1 w=0.42
X228 vss outp tp tp sky130_fd_pr__pfet_01v8_lvt
+ w=16 l=4 nf=1 ad=4.64 pd=32.58 as=4.64 ps=32.58
X229 tn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 l=20 nf=1 w=0.42 ad=0.1218 as=0.1218 ps=1.42
X230 vdd ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 pd=1.42 ps=1.42 as=0.1218 ad=0.1218 l=20 nf=1
X231 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ pd=40.58 nf=1 as=5.8 w=20 ps=40.58 ad=5.8 l=12
X232 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
X233 sp inp sp sp sky130_fd_pr__pfet_01v8_lvt w=1 l=1
X234 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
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
