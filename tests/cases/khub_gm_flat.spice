* khub_gm as extracted: flat, devices renumbered
.subckt khub_gm vdd vss inp inn outp outn vcm ibias itune cmo cmc
X0 mb inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ l=12 ps=40.58 pd=40.58 w=20 as=5.8 nf=1 ad=5.8
X1 ysn ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ as=1.74 ad=1.74 w=6 ps=12.58 nf=1 pd=12.58 l=0.5
X2 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 as=0.1218 w=0.42 pd=1.42 l=20 nf=1 ps=1.42
X3 ysn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 w=0.42 pd=1.42 nf=1 ad=0.1218 ps=1.42 as=0.1218
X4 fb fb vss vss sky130_fd_pr__nfet_01v8_lvt
+ as=0.1218 pd=1.42 nf=1 w=0.42 ad=0.1218 ps=1.42 l=16
X5 tp outp vss tp sky130_fd_pr__pfet_01v8_lvt
+ pd=32.58 as=4.64 ad=4.64 l=4 w=16 nf=1 ps=32.58
X6 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ pd=40.58 ps=40.58 as=5.8 nf=1 ad=5.8 l=12 w=20
X7 vss outn tn tn sky130_fd_pr__pfet_01v8_lvt
+ nf=1 pd=32.58 ps=32.58 ad=4.64 as=4.64 w=16 l=4
X8 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 l=20 ps=1.42 pd=1.42 ad=0.1218 nf=1 as=0.1218
X9 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ l=12 ps=40.58 ad=5.8 as=5.8 nf=1 w=20 pd=40.58
X10 yop ma outp vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 nf=1 ad=4.64 as=4.64 l=0.5 pd=32.58 w=16
X11 rn6 g sn mid sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 as=0.1218 ad=0.1218 w=0.42 pd=1.42 nf=1 l=20
X12 ysn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 w=0.42 ad=0.1218 ps=1.42 pd=1.42 as=0.1218 nf=1
X13 vdd ibias ysp vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 as=0.1218 pd=1.42 w=0.42 nf=1 l=20 ps=1.42
X14 g fb vss vss sky130_fd_pr__nfet_01v8_lvt
+ ps=1.42 pd=1.42 nf=1 as=0.1218 ad=0.1218 l=16 w=0.42
X15 yop ma outp vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 pd=32.58 l=0.5 ad=4.64 nf=1 as=4.64 w=16
X16 vdd ibias ysp vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 w=0.42 as=0.1218 pd=1.42 ps=1.42 l=20 nf=1
X17 vss outp tp tp sky130_fd_pr__pfet_01v8_lvt
+ l=4 pd=32.58 ad=4.64 ps=32.58 nf=1 w=16 as=4.64
X18 mid g rp4 mid sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 w=0.42 nf=1 pd=1.42 l=20 ps=1.42 ad=0.1218
X19 vss fb g vss sky130_fd_pr__nfet_01v8_lvt
+ ps=1.42 l=16 pd=1.42 nf=1 as=0.1218 w=0.42 ad=0.1218
X20 ysn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ad=0.1218 l=20 ps=1.42 nf=1 as=0.1218 w=0.42
X21 ysn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ps=1.42 as=0.1218 ad=0.1218 w=0.42 nf=1 l=20
X22 sn g rn3 mid sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 nf=1 ps=1.42 l=20 w=0.42 pd=1.42 as=0.1218
X23 ysn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 as=0.1218 ad=0.1218 nf=1 l=20 ps=1.42 w=0.42
X24 sp inp ma sp sky130_fd_pr__pfet_01v8_lvt
+ l=12 as=5.8 ad=5.8 pd=40.58 nf=1 w=20 ps=40.58
X25 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 nf=1 w=0.42 pd=1.42 as=0.1218 l=20 ps=1.42
X26 sp g rp2 mid sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 nf=1 ps=1.42 as=0.1218 ad=0.1218 w=0.42 l=20
X27 tp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 pd=1.42 nf=1 ps=1.42 ad=0.1218 w=0.42 l=20
X28 yon mb vss vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 ad=4.64 ps=32.58 as=4.64 l=16 pd=32.58 nf=1
X29 tn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 pd=1.42 l=20 w=0.42 nf=1 ad=0.1218 as=0.1218
X30 vss ma yop vss sky130_fd_pr__nfet_01v8_lvt
+ ad=4.64 w=16 ps=32.58 l=16 as=4.64 pd=32.58 nf=1
X31 rp1 g sp mid sky130_fd_pr__pfet_01v8_lvt
+ nf=1 w=0.42 ps=1.42 pd=1.42 l=20 as=0.1218 ad=0.1218
X32 outn mb yon vss sky130_fd_pr__nfet_01v8_lvt
+ l=0.5 ps=32.58 as=4.64 pd=32.58 nf=1 ad=4.64 w=16
X33 ydn mb vss vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 as=4.64 pd=32.58 l=16 ad=4.64 nf=1 w=16
X34 outn mb yon vss sky130_fd_pr__nfet_01v8_lvt
+ as=4.64 l=0.5 ps=32.58 pd=32.58 ad=4.64 nf=1 w=16
X35 vss outp tp tp sky130_fd_pr__pfet_01v8_lvt
+ w=16 ad=4.64 l=4 nf=1 pd=32.58 as=4.64 ps=32.58
X36 vdd ibias ysn vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 nf=1 w=0.42 l=20 ad=0.1218 pd=1.42 ps=1.42
X37 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 nf=1 l=20 pd=1.42 as=0.1218 ad=0.1218 w=0.42
X38 sp inp vss sp sky130_fd_pr__pfet_01v8_lvt
+ w=20 nf=1 as=5.8 ad=5.8 ps=40.58 l=12 pd=40.58
X39 rp3 g sp mid sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 ad=0.1218 pd=1.42 l=20 as=0.1218 ps=1.42 nf=1
X40 rp2 g mid mid sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ad=0.1218 w=0.42 l=20 ps=1.42 pd=1.42 as=0.1218
X41 vss outp tp tp sky130_fd_pr__pfet_01v8_lvt
+ nf=1 l=4 ad=4.64 w=16 as=4.64 ps=32.58 pd=32.58
X42 vss outp tp tp sky130_fd_pr__pfet_01v8_lvt
+ ps=32.58 ad=4.64 l=4 as=4.64 nf=1 w=16 pd=32.58
X43 rr3 g itune mid sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 nf=1 as=0.1218 ps=1.42 pd=1.42 l=20 w=0.42
X44 mb mb ydn vss sky130_fd_pr__nfet_01v8_lvt
+ as=4.64 w=16 ps=32.58 l=0.5 pd=32.58 ad=4.64 nf=1
X45 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 nf=1 w=0.42 ad=0.1218 pd=1.42 ps=1.42 as=0.1218
X46 ysp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 nf=1 ps=1.42 l=20 as=0.1218 w=0.42 pd=1.42
X47 sp inp ma sp sky130_fd_pr__pfet_01v8_lvt
+ ad=5.8 ps=40.58 nf=1 l=12 as=5.8 pd=40.58 w=20
X48 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 pd=1.42 nf=1 w=0.42 ps=1.42 as=0.1218 ad=0.1218
X49 mid g rp5 mid sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 l=20 w=0.42 ad=0.1218 ps=1.42 pd=1.42 nf=1
X50 yop ma outp vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 ps=32.58 w=16 ad=4.64 as=4.64 l=0.5 pd=32.58
X51 outn mb yon vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 ps=32.58 w=16 pd=32.58 l=0.5 ad=4.64 as=4.64
X52 outn cmc ykn vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 pd=2.58 ps=2.58 as=0.29 w=1 l=0.5 ad=0.29
X53 vss outn tn tn sky130_fd_pr__pfet_01v8_lvt
+ ad=4.64 l=4 pd=32.58 nf=1 w=16 ps=32.58 as=4.64
X54 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 ad=0.1218 l=20 ps=1.42 nf=1 w=0.42 pd=1.42
X55 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 w=0.42 ad=0.1218 pd=1.42 ps=1.42 l=20 nf=1
X56 vss ma ydp vss sky130_fd_pr__nfet_01v8_lvt
+ pd=32.58 l=16 w=16 as=4.64 nf=1 ps=32.58 ad=4.64
X57 itune g rr1 mid sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 as=0.1218 nf=1 l=20 pd=1.42 ad=0.1218 w=0.42
X58 vdd ibias tn vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ad=0.1218 l=20 pd=1.42 w=0.42 ps=1.42 as=0.1218
X59 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 l=20 nf=1 w=0.42 ps=1.42 ad=0.1218 as=0.1218
X60 ysp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 l=20 as=0.1218 nf=1 ps=1.42 pd=1.42 ad=0.1218
X61 vdd ibias ysp vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 as=0.1218 ps=1.42 nf=1 pd=1.42 ad=0.1218 w=0.42
X62 vss mb yon vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 pd=32.58 ad=4.64 ps=32.58 w=16 as=4.64 l=16
X63 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 w=0.42 nf=1 ps=1.42 as=0.1218 ad=0.1218 pd=1.42
X64 vdd ibias ysp vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 ad=0.1218 ps=1.42 w=0.42 nf=1 pd=1.42 l=20
X65 vdd ibias ysp vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 ps=1.42 as=0.1218 pd=1.42 nf=1 l=20 w=0.42
X66 rn1 g sn mid sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 w=0.42 l=20 nf=1 as=0.1218 ad=0.1218 pd=1.42
X67 mid g rn5 mid sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 pd=1.42 w=0.42 ps=1.42 ad=0.1218 nf=1 l=20
X68 vss fb g vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 pd=1.42 w=0.42 ps=1.42 as=0.1218 ad=0.1218 l=16
X69 mb inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ l=12 ps=40.58 pd=40.58 ad=5.8 nf=1 as=5.8 w=20
X70 vdd ibias tp vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ps=1.42 l=20 w=0.42 ad=0.1218 as=0.1218 pd=1.42
X71 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 nf=1 ad=0.1218 l=20 ps=1.42 as=0.1218 pd=1.42
X72 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 ps=1.42 w=0.42 pd=1.42 ad=0.1218 as=0.1218 nf=1
X73 ykp cmc vss vss sky130_fd_pr__nfet_01v8_lvt
+ pd=1.42 nf=1 l=16 ps=1.42 ad=0.1218 as=0.1218 w=0.42
X74 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ w=20 as=5.8 ad=5.8 ps=40.58 pd=40.58 nf=1 l=12
X75 itune g rr2 mid sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 nf=1 as=0.1218 pd=1.42 w=0.42 l=20 ad=0.1218
X76 mid g rp6 mid sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 as=0.1218 l=20 ps=1.42 pd=1.42 nf=1 ad=0.1218
X77 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 l=20 nf=1 pd=1.42 ps=1.42 as=0.1218 ad=0.1218
X78 ycd cmo cmo vss sky130_fd_pr__nfet_01v8_lvt
+ ps=2.58 nf=1 ad=0.29 pd=2.58 l=0.5 w=1 as=0.29
X79 sp inp ma sp sky130_fd_pr__pfet_01v8_lvt
+ ps=40.58 ad=5.8 as=5.8 l=12 w=20 pd=40.58 nf=1
X80 sp inp ma sp sky130_fd_pr__pfet_01v8_lvt
+ ps=40.58 nf=1 ad=5.8 l=12 pd=40.58 w=20 as=5.8
X81 ydn mb mb vss sky130_fd_pr__nfet_01v8_lvt
+ as=4.64 nf=1 pd=32.58 l=0.5 ps=32.58 w=16 ad=4.64
X82 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 pd=1.42 nf=1 ps=1.42 ad=0.1218 l=20 as=0.1218
X83 ykn cmc vss vss sky130_fd_pr__nfet_01v8_lvt
+ ps=1.42 pd=1.42 nf=1 l=16 ad=0.1218 w=0.42 as=0.1218
X84 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 nf=1 l=20 ps=1.42 w=0.42 pd=1.42 as=0.1218
X85 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ps=1.42 nf=1 ad=0.1218 l=20 as=0.1218 w=0.42
X86 sp g rp4 mid sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 ad=0.1218 pd=1.42 as=0.1218 l=20 w=0.42 nf=1
X87 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 as=0.1218 nf=1 ps=1.42 ad=0.1218 w=0.42 l=20
X88 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ nf=1 w=20 ps=40.58 ad=5.8 pd=40.58 l=12 as=5.8
X89 vdd ibias ysp vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 ad=0.1218 ps=1.42 nf=1 as=0.1218 pd=1.42 l=20
X90 vss cmo ycd vss sky130_fd_pr__nfet_01v8_lvt
+ pd=1.42 nf=1 ps=1.42 w=0.42 as=0.1218 ad=0.1218 l=16
X91 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ad=0.1218 as=0.1218 w=0.42 l=20 ps=1.42 pd=1.42
X92 vdd ibias ysn vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 pd=1.42 nf=1 as=0.1218 ad=0.1218 ps=1.42 w=0.42
X93 tn outn vss tn sky130_fd_pr__pfet_01v8_lvt
+ as=4.64 pd=32.58 l=4 w=16 ad=4.64 ps=32.58 nf=1
X94 vdd ibias ysp vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 l=20 as=0.1218 nf=1 pd=1.42 ps=1.42 ad=0.1218
X95 vdd ibias tn vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 ad=0.1218 nf=1 w=0.42 pd=1.42 ps=1.42 l=20
X96 sp inp ma sp sky130_fd_pr__pfet_01v8_lvt
+ ad=5.8 as=5.8 pd=40.58 l=12 ps=40.58 w=20 nf=1
X97 outn cmc ykn vss sky130_fd_pr__nfet_01v8_lvt
+ ad=0.29 ps=2.58 as=0.29 pd=2.58 nf=1 l=0.5 w=1
X98 mb inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ ad=5.8 l=12 ps=40.58 as=5.8 nf=1 w=20 pd=40.58
X99 ysp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 w=0.42 as=0.1218 ps=1.42 l=20 pd=1.42 nf=1
X100 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 l=20 nf=1 pd=1.42 w=0.42 ps=1.42 as=0.1218
X101 ysp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 w=0.42 ps=1.42 nf=1 l=20 ad=0.1218 as=0.1218
X102 ysp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 nf=1 w=0.42 ps=1.42 ad=0.1218 as=0.1218 pd=1.42
X103 ma inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ w=20 pd=40.58 as=5.8 nf=1 ps=40.58 l=12 ad=5.8
X104 sn inn mb sn sky130_fd_pr__pfet_01v8_lvt
+ ps=40.58 nf=1 w=20 pd=40.58 l=12 as=5.8 ad=5.8
X105 vdd ibias ysp vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 ps=1.42 pd=1.42 l=20 w=0.42 nf=1 ad=0.1218
X106 tp outp vss tp sky130_fd_pr__pfet_01v8_lvt
+ nf=1 w=16 l=4 ad=4.64 pd=32.58 ps=32.58 as=4.64
X107 vdd ibias ysp vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 pd=1.42 w=0.42 ps=1.42 ad=0.1218 l=20 nf=1
X108 tn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 l=20 as=0.1218 ps=1.42 pd=1.42 nf=1 ad=0.1218
X109 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ps=1.42 l=20 nf=1 w=0.42 as=0.1218 ad=0.1218
X110 rr1 g mid mid sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 ad=0.1218 w=0.42 pd=1.42 nf=1 l=20 ps=1.42
X111 ykp cmc vss vss sky130_fd_pr__nfet_01v8_lvt
+ l=16 ad=0.1218 pd=1.42 as=0.1218 w=0.42 nf=1 ps=1.42
X112 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ad=0.1218 l=20 ps=1.42 w=0.42 nf=1 as=0.1218
X113 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 w=0.42 nf=1 ps=1.42 l=20 pd=1.42 as=0.1218
X114 vdd ibias ysn vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 nf=1 pd=1.42 ps=1.42 ad=0.1218 w=0.42 as=0.1218
X115 mb inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ad=5.8 l=12 w=20 pd=40.58 ps=40.58 as=5.8
X116 mb mb ydn vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 pd=32.58 ad=4.64 as=4.64 l=0.5 w=16 ps=32.58
X117 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 l=20 as=0.1218 nf=1 ad=0.1218 w=0.42 pd=1.42
X118 g fb vss vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 as=0.1218 w=0.42 l=16 ad=0.1218 pd=1.42 ps=1.42
X119 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 as=0.1218 pd=1.42 ad=0.1218 ps=1.42 nf=1 l=20
X120 vdd ibias ysp vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 as=0.1218 nf=1 l=20 pd=1.42 w=0.42 ad=0.1218
X121 vdd itune vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 l=12
X122 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 w=0.42 ad=0.1218 as=0.1218 pd=1.42 nf=1 l=20
X123 tp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 w=0.42 ps=1.42 nf=1 l=20 as=0.1218 pd=1.42
X124 mb inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ as=5.8 w=20 ps=40.58 pd=40.58 l=12 ad=5.8 nf=1
X125 tp outp vss tp sky130_fd_pr__pfet_01v8_lvt
+ pd=32.58 l=4 as=4.64 ad=4.64 ps=32.58 nf=1 w=16
X126 vss inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ ps=40.58 w=20 ad=5.8 nf=1 l=12 as=5.8 pd=40.58
X127 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ as=5.8 nf=1 pd=40.58 w=20 ad=5.8 l=12 ps=40.58
X128 rn4 g sn mid sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 l=20 nf=1 ad=0.1218 pd=1.42 as=0.1218 w=0.42
X129 vdd ibias ibias vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 as=0.1218 pd=1.42 w=0.42 l=20 ad=0.1218 nf=1
X130 tp outp vss tp sky130_fd_pr__pfet_01v8_lvt
+ w=16 ps=32.58 l=4 pd=32.58 ad=4.64 nf=1 as=4.64
X131 ysn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ad=0.1218 as=0.1218 pd=1.42 w=0.42 ps=1.42 l=20
X132 rp6 g sp mid sky130_fd_pr__pfet_01v8_lvt
+ l=20 ps=1.42 w=0.42 pd=1.42 nf=1 as=0.1218 ad=0.1218
X133 vdd ibias ysn vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 ps=1.42 pd=1.42 as=0.1218 w=0.42 l=20 nf=1
X134 yop ma vss vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 pd=32.58 as=4.64 ad=4.64 nf=1 l=16 w=16
X135 outp ibias ysp vdd sky130_fd_pr__pfet_01v8_lvt
+ w=6 nf=1 pd=12.58 ad=1.74 as=1.74 l=0.5 ps=12.58
X136 vdd ibias ysn vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 ad=0.1218 nf=1 as=0.1218 pd=1.42 l=20 ps=1.42
X137 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 w=0.42 ps=1.42 as=0.1218 nf=1 ad=0.1218 l=20
X138 vdd ibias ibias vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 w=0.42 nf=1 as=0.1218 ps=1.42 l=20 pd=1.42
X139 cmo vcm tn tn sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ad=4.64 pd=32.58 l=4 as=4.64 ps=32.58 w=16
X140 vss mb yon vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 nf=1 pd=32.58 l=16 ps=32.58 as=4.64 ad=4.64
X141 ysn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ad=0.1218 nf=1 l=20 w=0.42 as=0.1218 ps=1.42
X142 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 as=0.1218 l=20 pd=1.42 ad=0.1218 nf=1 w=0.42
X143 vss cmc ykn vss sky130_fd_pr__nfet_01v8_lvt
+ ps=1.42 l=16 as=0.1218 w=0.42 nf=1 pd=1.42 ad=0.1218
X144 mb inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ nf=1 as=5.8 ps=40.58 w=20 pd=40.58 l=12 ad=5.8
X145 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 ad=0.1218 ps=1.42 w=0.42 l=20 nf=1 pd=1.42
X146 vss outn tn tn sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ps=32.58 pd=32.58 l=4 as=4.64 ad=4.64 w=16
X147 tn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 ps=1.42 as=0.1218 nf=1 ad=0.1218 l=20 pd=1.42
X148 ydp ma vss vss sky130_fd_pr__nfet_01v8_lvt
+ l=16 nf=1 ad=4.64 w=16 pd=32.58 ps=32.58 as=4.64
X149 rn2 g sn mid sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 as=0.1218 l=20 nf=1 pd=1.42 ad=0.1218 ps=1.42
X150 ydn mb vss vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 as=4.64 l=16 w=16 ps=32.58 pd=32.58 ad=4.64
X151 vss ma yop vss sky130_fd_pr__nfet_01v8_lvt
+ pd=32.58 w=16 nf=1 ps=32.58 l=16 as=4.64 ad=4.64
X152 sp inp mb sp sky130_fd_pr__pfet_01v8_lvt
+ as=5.8 w=20 l=12 pd=40.58 ps=40.58 ad=5.8 nf=1
X153 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 w=0.42 ps=1.42 ad=0.1218 l=20 pd=1.42 nf=1
X154 ma ma ydp vss sky130_fd_pr__nfet_01v8_lvt
+ as=4.64 l=0.5 w=16 ad=4.64 pd=32.58 nf=1 ps=32.58
X155 ysn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 w=0.42 as=0.1218 nf=1 ad=0.1218 ps=1.42 l=20
X156 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 as=0.1218 ad=0.1218 l=20 pd=1.42 nf=1 w=0.42
X157 rn2 g mid mid sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ps=1.42 w=0.42 pd=1.42 as=0.1218 l=20 ad=0.1218
X158 ysp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 nf=1 ps=1.42 ad=0.1218 l=20 w=0.42 pd=1.42
X159 rn1 g mid mid sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 ad=0.1218 w=0.42 nf=1 as=0.1218 l=20 pd=1.42
X160 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 ps=1.42 nf=1 as=0.1218 ad=0.1218 w=0.42 pd=1.42
X161 vdd ibias ysn vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 w=0.42 l=20 pd=1.42 nf=1 as=0.1218 ad=0.1218
X162 rn6 g mid mid sky130_fd_pr__pfet_01v8_lvt
+ nf=1 as=0.1218 pd=1.42 ps=1.42 w=0.42 l=20 ad=0.1218
X163 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 w=0.42 ps=1.42 nf=1 as=0.1218 pd=1.42 l=20
X164 vdd itune vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=20 ad=5.8 l=12 nf=1 ps=40.58 as=5.8 pd=40.58
X165 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 w=0.42 pd=1.42 as=0.1218 ps=1.42 nf=1 l=20
X166 ydn mb mb vss sky130_fd_pr__nfet_01v8_lvt
+ ad=4.64 w=16 as=4.64 pd=32.58 l=0.5 ps=32.58 nf=1
X167 sn g rn5 mid sky130_fd_pr__pfet_01v8_lvt
+ nf=1 pd=1.42 ad=0.1218 l=20 ps=1.42 as=0.1218 w=0.42
X168 vdd ibias tp vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 pd=1.42 nf=1 as=0.1218 ps=1.42 l=20 ad=0.1218
X169 vss ma ydp vss sky130_fd_pr__nfet_01v8_lvt
+ as=4.64 l=16 ps=32.58 nf=1 ad=4.64 pd=32.58 w=16
X170 ysp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 nf=1 ad=0.1218 pd=1.42 ps=1.42 as=0.1218 l=20
X171 mb inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ l=12 w=20 ad=5.8 pd=40.58 ps=40.58 nf=1 as=5.8
X172 sn inn mb sn sky130_fd_pr__pfet_01v8_lvt
+ w=20 l=12 pd=40.58 nf=1 ad=5.8 ps=40.58 as=5.8
X173 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 l=20 ps=1.42 nf=1 ad=0.1218 pd=1.42 as=0.1218
X174 ydn mb vss vss sky130_fd_pr__nfet_01v8_lvt
+ pd=32.58 ps=32.58 l=16 w=16 ad=4.64 nf=1 as=4.64
X175 ydp ma vss vss sky130_fd_pr__nfet_01v8_lvt
+ pd=32.58 ps=32.58 l=16 nf=1 as=4.64 w=16 ad=4.64
X176 ysn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 ad=0.1218 as=0.1218 l=20 pd=1.42 nf=1 ps=1.42
X177 ma ma ydp vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 as=4.64 l=0.5 nf=1 w=16 ad=4.64 pd=32.58
X178 mid g rp3 mid sky130_fd_pr__pfet_01v8_lvt
+ nf=1 l=20 ad=0.1218 as=0.1218 w=0.42 pd=1.42 ps=1.42
X179 tn outn vss tn sky130_fd_pr__pfet_01v8_lvt
+ w=16 l=4 as=4.64 ad=4.64 pd=32.58 ps=32.58 nf=1
X180 mb inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ ad=5.8 w=20 pd=40.58 ps=40.58 nf=1 as=5.8 l=12
X181 ysp ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=12.58 ps=12.58 w=6 l=0.5 ad=1.74 nf=1 as=1.74
X182 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 pd=1.42 ad=0.1218 as=0.1218 w=0.42 l=20 nf=1
X183 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 as=0.1218 pd=1.42 ps=1.42 ad=0.1218 w=0.42 l=20
X184 ykp cmc outp vss sky130_fd_pr__nfet_01v8_lvt
+ as=0.29 w=1 ad=0.29 l=0.5 ps=2.58 pd=2.58 nf=1
X185 vdd ibias ysp vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 as=0.1218 l=20 ad=0.1218 pd=1.42 ps=1.42 w=0.42
X186 rr2 g mid mid sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 pd=1.42 ad=0.1218 as=0.1218 w=0.42 l=20 nf=1
X187 tp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ps=1.42 as=0.1218 l=20 w=0.42 nf=1 ad=0.1218
X188 mb inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ ps=40.58 nf=1 pd=40.58 l=12 as=5.8 ad=5.8 w=20
X189 vss fb g vss sky130_fd_pr__nfet_01v8_lvt
+ w=0.42 pd=1.42 as=0.1218 ad=0.1218 l=16 nf=1 ps=1.42
X190 vdd ibias ysn vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 pd=1.42 nf=1 ad=0.1218 l=20 w=0.42 ps=1.42
X191 ydn mb vss vss sky130_fd_pr__nfet_01v8_lvt
+ ad=4.64 ps=32.58 l=16 w=16 as=4.64 pd=32.58 nf=1
X192 vss outn tn tn sky130_fd_pr__pfet_01v8_lvt
+ l=4 w=16 nf=1 ad=4.64 pd=32.58 as=4.64 ps=32.58
X193 rp5 g sp mid sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 w=0.42 l=20 ps=1.42 nf=1 pd=1.42 as=0.1218
X194 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 pd=1.42 nf=1 as=0.1218 w=0.42 ps=1.42 l=20
X195 vdd ibias ysp vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 as=0.1218 pd=1.42 nf=1 l=20 ad=0.1218 w=0.42
X196 vss outn tn tn sky130_fd_pr__pfet_01v8_lvt
+ as=4.64 ad=4.64 nf=1 pd=32.58 w=16 ps=32.58 l=4
X197 g fb vss vss sky130_fd_pr__nfet_01v8_lvt
+ pd=1.42 ad=0.1218 ps=1.42 as=0.1218 nf=1 w=0.42 l=16
X198 tp outp vss tp sky130_fd_pr__pfet_01v8_lvt
+ w=16 l=4 ps=32.58 nf=1 ad=4.64 pd=32.58 as=4.64
X199 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 l=20 ps=1.42 as=0.1218 ad=0.1218 w=0.42 pd=1.42
X200 yop ma vss vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 l=16 nf=1 ps=32.58 pd=32.58 ad=4.64 as=4.64
X201 vdd ibias tp vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 as=0.1218 pd=1.42 l=20 ad=0.1218 ps=1.42 nf=1
X202 ysn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 pd=1.42 ad=0.1218 as=0.1218 nf=1 l=20 w=0.42
X203 rr3 g mid mid sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 as=0.1218 pd=1.42 l=20 nf=1 ps=1.42 ad=0.1218
X204 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 nf=1 ps=1.42 l=20 w=0.42 as=0.1218 ad=0.1218
X205 vss mb yon vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 ad=4.64 as=4.64 w=16 pd=32.58 l=16 ps=32.58
X206 tn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 pd=1.42 ps=1.42 l=20 as=0.1218 ad=0.1218 w=0.42
X207 vdd ibias ibias vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 as=0.1218 ps=1.42 nf=1 pd=1.42 w=0.42 ad=0.1218
X208 yop ma outp vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 pd=32.58 l=0.5 nf=1 ps=32.58 ad=4.64 as=4.64
X209 vdd ibias tn vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ps=1.42 w=0.42 l=20 ad=0.1218 nf=1 as=0.1218
X210 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 l=20 pd=1.42 as=0.1218 ps=1.42 nf=1 ad=0.1218
X211 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 pd=1.42 w=0.42 as=0.1218 nf=1 ad=0.1218 l=20
X212 vdd ibias tn vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 w=0.42 as=0.1218 ps=1.42 pd=1.42 l=20 nf=1
X213 mid g rp1 mid sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 w=0.42 as=0.1218 l=20 nf=1 pd=1.42 ad=0.1218
X214 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 nf=1 as=0.1218 pd=1.42 ps=1.42 ad=0.1218 w=0.42
X215 ysp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 l=20 ps=1.42 nf=1 ad=0.1218 as=0.1218 pd=1.42
X216 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 nf=1 as=0.1218 ad=0.1218 pd=1.42 w=0.42 l=20
X217 vss outn tn tn sky130_fd_pr__pfet_01v8_lvt
+ ps=32.58 pd=32.58 as=4.64 w=16 l=4 ad=4.64 nf=1
X218 ysn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 nf=1 w=0.42 ad=0.1218 pd=1.42 l=20 ps=1.42
X219 sn inn mb sn sky130_fd_pr__pfet_01v8_lvt
+ ad=5.8 ps=40.58 nf=1 pd=40.58 l=12 w=20 as=5.8
X220 vss fb g vss sky130_fd_pr__nfet_01v8_lvt
+ ps=1.42 as=0.1218 pd=1.42 nf=1 w=0.42 l=16 ad=0.1218
X221 yon mb outn vss sky130_fd_pr__nfet_01v8_lvt
+ l=0.5 ps=32.58 ad=4.64 nf=1 w=16 as=4.64 pd=32.58
X222 vdd ibias ibias vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 pd=1.42 l=20 ps=1.42 as=0.1218 ad=0.1218 w=0.42
X223 vdd ibias ysn vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 w=0.42 l=20 pd=1.42 ad=0.1218 ps=1.42 as=0.1218
X224 tn outn vss tn sky130_fd_pr__pfet_01v8_lvt
+ l=4 ad=4.64 w=16 as=4.64 pd=32.58 ps=32.58 nf=1
X225 ysp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 ps=1.42 w=0.42 nf=1 pd=1.42 l=20 ad=0.1218
X226 g itune vdd vss sky130_fd_pr__nfet_01v8_lvt
+ as=4.64 l=1 pd=32.58 w=16 nf=1 ad=4.64 ps=32.58
X227 rn4 g mid mid sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 pd=1.42 w=0.42 as=0.1218 ps=1.42 nf=1 l=20
X228 tp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 ad=0.1218 pd=1.42 w=0.42 as=0.1218 ps=1.42 nf=1
X229 tp vcm cmo tp sky130_fd_pr__pfet_01v8_lvt
+ w=16 pd=32.58 ad=4.64 l=4 as=4.64 ps=32.58 nf=1
X230 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 ad=0.1218 nf=1 ps=1.42 l=20 w=0.42 pd=1.42
X231 ydp ma ma vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 pd=32.58 as=4.64 l=0.5 nf=1 w=16 ad=4.64
X232 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 nf=1 l=20 w=0.42 pd=1.42 as=0.1218 ps=1.42
X233 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 l=20 pd=1.42 ps=1.42 as=0.1218 w=0.42 nf=1
X234 ysn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 w=0.42 as=0.1218 pd=1.42 ps=1.42 nf=1 ad=0.1218
X235 rn3 g mid mid sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ps=1.42 ad=0.1218 l=20 nf=1 as=0.1218 w=0.42
X236 ykp cmc outp vss sky130_fd_pr__nfet_01v8_lvt
+ l=0.5 pd=2.58 w=1 as=0.29 nf=1 ad=0.29 ps=2.58
X237 vdd ibias fb vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 w=0.42 ad=0.1218 l=20 nf=1 as=0.1218 pd=1.42
X238 vss fb g vss sky130_fd_pr__nfet_01v8_lvt
+ ad=0.1218 as=0.1218 w=0.42 nf=1 l=16 pd=1.42 ps=1.42
X239 ysn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 nf=1 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=20
X240 ydp ma ma vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 as=4.64 ad=4.64 w=16 pd=32.58 ps=32.58 l=0.5
X241 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ l=12 nf=1 ad=5.8 as=5.8 pd=40.58 w=20 ps=40.58
X242 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 l=20 ad=0.1218 w=0.42 ps=1.42 as=0.1218 nf=1
X243 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 pd=1.42 as=0.1218 l=20 ps=1.42 ad=0.1218 nf=1
X244 vdd ibias ysn vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 w=0.42 nf=1 l=20 pd=1.42 ps=1.42 ad=0.1218
X245 ysn ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ as=1.74 l=0.5 ad=1.74 w=6 pd=12.58 ps=12.58 nf=1
X246 tp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 pd=1.42 l=20 as=0.1218 w=0.42 ps=1.42 nf=1
X247 vdd ibias ysp vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ad=0.1218 as=0.1218 ps=1.42 nf=1 w=0.42 l=20
X248 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ ad=5.8 pd=40.58 as=5.8 w=20 l=12 nf=1 ps=40.58
X249 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
X250 sp inp sp sp sky130_fd_pr__pfet_01v8_lvt w=1 l=1
X251 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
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
