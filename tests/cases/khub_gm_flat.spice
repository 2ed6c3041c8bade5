* khub_gm as extracted: flat, devices renumbered
.subckt khub_gm vdd vss inp inn outp outn vcm ibias itune cmo cmc
X0 rp6 g mid mid sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 ps=1.42 ad=0.1218 nf=1 l=20 pd=1.42 w=0.42
X1 rp4 g sp mid sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ps=1.42 l=20 pd=1.42 ad=0.1218 w=0.42 as=0.1218
X2 sp inp vss sp sky130_fd_pr__pfet_01v8_lvt
+ pd=40.58 as=5.8 l=12 w=20 ad=5.8 ps=40.58 nf=1
X3 sn inn mb sn sky130_fd_pr__pfet_01v8_lvt
+ as=5.8 pd=40.58 l=12 ps=40.58 w=20 nf=1 ad=5.8
X4 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 l=20 ps=1.42 ad=0.1218 w=0.42 as=0.1218 pd=1.42
X5 tn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ps=1.42 ad=0.1218 l=20 w=0.42 as=0.1218 nf=1
X6 vss outp tp tp sky130_fd_pr__pfet_01v8_lvt
+ w=16 ps=32.58 pd=32.58 as=4.64 nf=1 l=4 ad=4.64
X7 mb mb ydn vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 pd=32.58 ad=4.64 as=4.64 w=16 nf=1 l=0.5
X8 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 ps=1.42 as=0.1218 pd=1.42 l=20 nf=1 w=0.42
X9 rn3 g sn mid sky130_fd_pr__pfet_01v8_lvt
+ l=20 w=0.42 nf=1 ps=1.42 as=0.1218 ad=0.1218 pd=1.42
X10 vdd ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 as=0.1218 pd=1.42 ad=0.1218 w=0.42 l=20 ps=1.42
X11 vss mb ydn vss sky130_fd_pr__nfet_01v8_lvt
+ ad=4.64 as=4.64 w=16 pd=32.58 nf=1 ps=32.58 l=16
X12 vss mb yon vss sky130_fd_pr__nfet_01v8_lvt
+ pd=32.58 as=4.64 l=16 ps=32.58 ad=4.64 w=16 nf=1
X13 vdd ibias tp vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 l=20 as=0.1218 ps=1.42 pd=1.42 w=0.42 ad=0.1218
X14 sp inp ma sp sky130_fd_pr__pfet_01v8_lvt
+ w=20 as=5.8 pd=40.58 ps=40.58 l=12 ad=5.8 nf=1
X15 vss outn tn tn sky130_fd_pr__pfet_01v8_lvt
+ ps=32.58 ad=4.64 pd=32.58 as=4.64 w=16 nf=1 l=4
X16 rr2 g itune mid sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 ps=1.42 nf=1 as=0.1218 ad=0.1218 pd=1.42 l=20
X17 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 l=20 w=0.42 pd=1.42 ps=1.42 nf=1 ad=0.1218
X18 g fb vss vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 ps=1.42 as=0.1218 ad=0.1218 l=16 pd=1.42 w=0.42
X19 yop ma outp vss sky130_fd_pr__nfet_01v8_lvt
+ pd=32.58 l=0.5 ad=4.64 ps=32.58 w=16 nf=1 as=4.64
X20 yon mb vss vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 nf=1 ps=32.58 ad=4.64 pd=32.58 l=16 as=4.64
X21 vdd ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 as=0.1218 nf=1 w=0.42 ad=0.1218 pd=1.42 l=20
X22 sp inp ma sp sky130_fd_pr__pfet_01v8_lvt
+ ps=40.58 pd=40.58 as=5.8 l=12 ad=5.8 w=20 nf=1
X23 vdd ibias tp vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 w=0.42 ad=0.1218 nf=1 l=20 ps=1.42 pd=1.42
X24 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ ps=40.58 pd=40.58 as=5.8 ad=5.8 nf=1 w=20 l=12
X25 mid g rp2 mid sky130_fd_pr__pfet_01v8_lvt
+ nf=1 pd=1.42 as=0.1218 ps=1.42 ad=0.1218 w=0.42 l=20
X26 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 ad=0.1218 w=0.42 l=20 ps=1.42 pd=1.42 nf=1
X27 vss outp tp tp sky130_fd_pr__pfet_01v8_lvt
+ ps=32.58 ad=4.64 w=16 pd=32.58 as=4.64 l=4 nf=1
X28 vss fb g vss sky130_fd_pr__nfet_01v8_lvt
+ pd=1.42 ps=1.42 ad=0.1218 w=0.42 as=0.1218 l=16 nf=1
X29 fb fb vss vss sky130_fd_pr__nfet_01v8_lvt
+ l=16 as=0.1218 pd=1.42 nf=1 ps=1.42 w=0.42 ad=0.1218
X30 rp4 g mid mid sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 nf=1 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42
X31 rn5 g mid mid sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 l=20 w=0.42 nf=1 pd=1.42 ps=1.42 ad=0.1218
X32 vss ma ydp vss sky130_fd_pr__nfet_01v8_lvt
+ ad=4.64 l=16 w=16 ps=32.58 nf=1 pd=32.58 as=4.64
X33 sn inn mb sn sky130_fd_pr__pfet_01v8_lvt
+ nf=1 pd=40.58 ps=40.58 ad=5.8 as=5.8 w=20 l=12
X34 mid g rr1 mid sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ps=1.42 nf=1 as=0.1218 ad=0.1218 w=0.42 l=20
X35 vss cmc ykp vss sky130_fd_pr__nfet_01v8_lvt
+ pd=1.42 nf=1 ps=1.42 as=0.1218 ad=0.1218 w=0.42 l=16
X36 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 as=0.1218 nf=1 ad=0.1218 ps=1.42 pd=1.42 w=0.42
X37 tn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 pd=1.42 ad=0.1218 l=20 nf=1 as=0.1218 ps=1.42
X38 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ ad=5.8 nf=1 ps=40.58 pd=40.58 w=20 as=5.8 l=12
X39 vdd ibias tp vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 ad=0.1218 w=0.42 pd=1.42 as=0.1218 nf=1 ps=1.42
X40 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 as=0.1218 ps=1.42 nf=1 pd=1.42 ad=0.1218 w=0.42
X41 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 ad=0.1218 as=0.1218 l=20 nf=1 ps=1.42 pd=1.42
X42 vdd ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 nf=1 as=0.1218 l=20 pd=1.42 w=0.42 ps=1.42
X43 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 nf=1 w=0.42 pd=1.42 ad=0.1218 l=20 ps=1.42
X44 vdd ibias tn vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 w=0.42 ad=0.1218 pd=1.42 ps=1.42 nf=1 l=20
X45 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 l=20 nf=1 ps=1.42 as=0.1218 w=0.42 ad=0.1218
X46 g fb vss vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 ad=0.1218 l=16 as=0.1218 w=0.42 ps=1.42 pd=1.42
X47 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 ad=0.1218 nf=1 pd=1.42 w=0.42 l=20 ps=1.42
X48 outn mb yon vss sky130_fd_pr__nfet_01v8_lvt
+ as=4.64 w=16 ad=4.64 nf=1 pd=32.58 ps=32.58 l=0.5
X49 sn g rn1 mid sky130_fd_pr__pfet_01v8_lvt
+ nf=1 w=0.42 ps=1.42 ad=0.1218 l=20 pd=1.42 as=0.1218
X50 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 nf=1 l=20 as=0.1218 w=0.42 ps=1.42 ad=0.1218
X51 vss outp tp tp sky130_fd_pr__pfet_01v8_lvt
+ ad=4.64 w=16 l=4 as=4.64 pd=32.58 nf=1 ps=32.58
X52 vdd ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 l=20 ps=1.42 nf=1 w=0.42 as=0.1218 pd=1.42
X53 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 ps=1.42 pd=1.42 l=20 nf=1 as=0.1218 w=0.42
X54 vss cmc ykn vss sky130_fd_pr__nfet_01v8_lvt
+ as=0.1218 nf=1 ps=1.42 ad=0.1218 w=0.42 l=16 pd=1.42
X55 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 as=0.1218 nf=1 ad=0.1218 l=20 ps=1.42 w=0.42
X56 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 l=20 as=0.1218 ps=1.42 nf=1 ad=0.1218 w=0.42
X57 rp5 g mid mid sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 nf=1 w=0.42 l=20 pd=1.42 ad=0.1218 as=0.1218
X58 yop ma vss vss sky130_fd_pr__nfet_01v8_lvt
+ pd=32.58 ad=4.64 nf=1 ps=32.58 w=16 as=4.64 l=16
X59 sp inp ma sp sky130_fd_pr__pfet_01v8_lvt
+ ad=5.8 as=5.8 nf=1 w=20 ps=40.58 l=12 pd=40.58
X60 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 w=0.42 nf=1 ad=0.1218 l=20 as=0.1218 pd=1.42
X61 rn4 g sn mid sky130_fd_pr__pfet_01v8_lvt
+ l=20 nf=1 pd=1.42 ad=0.1218 w=0.42 ps=1.42 as=0.1218
X62 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 pd=1.42 ad=0.1218 w=0.42 ps=1.42 as=0.1218 l=20
X63 ykp cmc outp vss sky130_fd_pr__nfet_01v8_lvt
+ ad=0.29 ps=2.58 as=0.29 w=1 l=0.5 pd=2.58 nf=1
X64 sp inp ma sp sky130_fd_pr__pfet_01v8_lvt
+ nf=1 l=12 w=20 ad=5.8 pd=40.58 as=5.8 ps=40.58
X65 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 as=0.1218 w=0.42 l=20 ad=0.1218 ps=1.42 nf=1
X66 rp1 g sp mid sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 w=0.42 pd=1.42 ps=1.42 ad=0.1218 nf=1 l=20
X67 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42
X68 ycd cmo cmo vss sky130_fd_pr__nfet_01v8_lvt
+ pd=2.58 ps=2.58 l=0.5 as=0.29 ad=0.29 nf=1 w=1
X69 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ ad=5.8 ps=40.58 l=12 pd=40.58 w=20 as=5.8 nf=1
X70 sp inp ma sp sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ps=40.58 as=5.8 ad=5.8 w=20 pd=40.58 l=12
X71 vdd ibias ibias vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 nf=1 w=0.42 l=20 as=0.1218 pd=1.42 ps=1.42
X72 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 ad=0.1218 as=0.1218 w=0.42 nf=1 pd=1.42 ps=1.42
X73 outn cmc ykn vss sky130_fd_pr__nfet_01v8_lvt
+ w=1 nf=1 l=0.5 ps=2.58 as=0.29 pd=2.58 ad=0.29
X74 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 ad=0.1218 nf=1 as=0.1218 pd=1.42 l=20 w=0.42
X75 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 pd=1.42 as=0.1218 ps=1.42 w=0.42 ad=0.1218 nf=1
X76 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 pd=1.42 ps=1.42 l=20 nf=1 w=0.42 as=0.1218
X77 sp inp ma sp sky130_fd_pr__pfet_01v8_lvt
+ l=12 pd=40.58 nf=1 ps=40.58 ad=5.8 as=5.8 w=20
X78 rp2 g sp mid sky130_fd_pr__pfet_01v8_lvt
+ l=20 nf=1 ad=0.1218 ps=1.42 pd=1.42 w=0.42 as=0.1218
X79 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 ad=0.1218 as=0.1218 ps=1.42 nf=1 l=20 pd=1.42
X80 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 as=0.1218 pd=1.42 nf=1 l=20 ps=1.42 ad=0.1218
X81 vdd ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 ad=0.1218 as=0.1218 nf=1 ps=1.42 l=20 pd=1.42
X82 sn g rn6 mid sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 w=0.42 ad=0.1218 ps=1.42 nf=1 l=20 as=0.1218
X83 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 ps=1.42 ad=0.1218 w=0.42 as=0.1218 nf=1 pd=1.42
X84 tp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 w=0.42 ad=0.1218 nf=1 as=0.1218 l=20 pd=1.42
X85 sp inp ma sp sky130_fd_pr__pfet_01v8_lvt
+ as=5.8 ad=5.8 nf=1 w=20 l=12 ps=40.58 pd=40.58
X86 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 w=0.42 ad=0.1218 as=0.1218 nf=1 pd=1.42 l=20
X87 sn inn mb sn sky130_fd_pr__pfet_01v8_lvt
+ w=20 as=5.8 ps=40.58 pd=40.58 nf=1 l=12 ad=5.8
X88 outp ma yop vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 pd=32.58 ad=4.64 w=16 as=4.64 l=0.5 nf=1
X89 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 l=20 w=0.42 as=0.1218 ps=1.42 nf=1 pd=1.42
X90 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 l=20 as=0.1218 ad=0.1218 pd=1.42 ps=1.42 nf=1
X91 ma inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ ps=40.58 ad=5.8 w=20 l=12 pd=40.58 as=5.8 nf=1
X92 sn inn mb sn sky130_fd_pr__pfet_01v8_lvt
+ ad=5.8 w=20 as=5.8 pd=40.58 l=12 nf=1 ps=40.58
X93 outn cmc ykn vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 w=1 ps=2.58 ad=0.29 pd=2.58 as=0.29 l=0.5
X94 vdd itune vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=40.58 ps=40.58 w=20 nf=1 l=12 as=5.8 ad=5.8
X95 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 w=0.42 nf=1 pd=1.42 ad=0.1218 ps=1.42 as=0.1218
X96 tn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 pd=1.42 as=0.1218 ad=0.1218 l=20 ps=1.42 nf=1
X97 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 as=0.1218 pd=1.42 ps=1.42 nf=1 l=20 ad=0.1218
X98 vdd ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 pd=1.42 ps=1.42 ad=0.1218 nf=1 w=0.42 l=20
X99 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 nf=1 pd=1.42 w=0.42 ad=0.1218 l=20 ps=1.42
X100 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 l=20 pd=1.42 w=0.42 nf=1 ps=1.42 ad=0.1218
X101 outn mb yon vss sky130_fd_pr__nfet_01v8_lvt
+ as=4.64 w=16 nf=1 ad=4.64 ps=32.58 l=0.5 pd=32.58
X102 ycd cmo vss vss sky130_fd_pr__nfet_01v8_lvt
+ ps=1.42 l=16 ad=0.1218 nf=1 as=0.1218 pd=1.42 w=0.42
X103 ydn mb mb vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 ad=4.64 l=0.5 as=4.64 pd=32.58 w=16 ps=32.58
X104 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 ps=1.42 pd=1.42 ad=0.1218 nf=1 w=0.42 as=0.1218
X105 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 l=20 w=0.42 ps=1.42 nf=1 pd=1.42 as=0.1218
X106 vdd ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 w=0.42 ps=1.42 nf=1 l=20 ad=0.1218 as=0.1218
X107 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 w=0.42 l=20 nf=1 as=0.1218 ps=1.42 pd=1.42
X108 tp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ps=1.42 l=20 w=0.42 as=0.1218 nf=1 ad=0.1218
X109 sn inn mb sn sky130_fd_pr__pfet_01v8_lvt
+ l=12 nf=1 pd=40.58 ps=40.58 w=20 ad=5.8 as=5.8
X110 cmo vcm tp tp sky130_fd_pr__pfet_01v8_lvt
+ w=16 ps=32.58 nf=1 ad=4.64 l=4 pd=32.58 as=4.64
X111 sn inn vss sn sky130_fd_pr__pfet_01v8_lvt
+ pd=40.58 as=5.8 l=12 ps=40.58 ad=5.8 nf=1 w=20
X112 tn outn vss tn sky130_fd_pr__pfet_01v8_lvt
+ nf=1 as=4.64 ps=32.58 pd=32.58 l=4 ad=4.64 w=16
X113 outp ma yop vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 ps=32.58 as=4.64 nf=1 l=0.5 ad=4.64 pd=32.58
X114 vss outn tn tn sky130_fd_pr__pfet_01v8_lvt
+ as=4.64 l=4 ad=4.64 nf=1 w=16 ps=32.58 pd=32.58
X115 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 nf=1 ad=0.1218 ps=1.42 as=0.1218 l=20 pd=1.42
X116 vss fb g vss sky130_fd_pr__nfet_01v8_lvt
+ ad=0.1218 as=0.1218 nf=1 l=16 w=0.42 ps=1.42 pd=1.42
X117 itune g rr1 mid sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 ps=1.42 as=0.1218 pd=1.42 nf=1 l=20 w=0.42
X118 itune g rr3 mid sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 nf=1 pd=1.42 ad=0.1218 as=0.1218 l=20 ps=1.42
X119 tp outp vss tp sky130_fd_pr__pfet_01v8_lvt
+ ad=4.64 pd=32.58 l=4 nf=1 as=4.64 ps=32.58 w=16
X120 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 pd=1.42 ps=1.42 w=0.42 as=0.1218 ad=0.1218 nf=1
X121 vss outp tp tp sky130_fd_pr__pfet_01v8_lvt
+ pd=32.58 ad=4.64 w=16 nf=1 ps=32.58 l=4 as=4.64
X122 vdd ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 l=20 as=0.1218 pd=1.42 ps=1.42 w=0.42 nf=1
X123 vss outp tp tp sky130_fd_pr__pfet_01v8_lvt
+ l=4 w=16 as=4.64 pd=32.58 ps=32.58 ad=4.64 nf=1
X124 vss mb ydn vss sky130_fd_pr__nfet_01v8_lvt
+ as=4.64 l=16 ad=4.64 nf=1 pd=32.58 w=16 ps=32.58
X125 sn inn mb sn sky130_fd_pr__pfet_01v8_lvt
+ pd=40.58 l=12 ps=40.58 nf=1 as=5.8 w=20 ad=5.8
X126 sp g rp3 mid sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 w=0.42 nf=1 pd=1.42 as=0.1218 ad=0.1218 l=20
X127 cmo vcm tn tn sky130_fd_pr__pfet_01v8_lvt
+ l=4 as=4.64 ad=4.64 nf=1 pd=32.58 w=16 ps=32.58
X128 vdd ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ad=0.1218 ps=1.42 l=20 as=0.1218 nf=1 w=0.42
X129 rp6 g sp mid sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ad=0.1218 as=0.1218 w=0.42 ps=1.42 pd=1.42 l=20
X130 vdd ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ps=1.42 w=0.42 l=20 nf=1 as=0.1218 ad=0.1218
X131 vss ma yop vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 l=16 nf=1 ps=32.58 as=4.64 ad=4.64 pd=32.58
X132 vdd ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 l=20 nf=1 w=0.42
X133 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 l=20 w=0.42 ps=1.42 ad=0.1218 pd=1.42 as=0.1218
X134 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 w=0.42 ps=1.42 pd=1.42 l=20 nf=1 ad=0.1218
X135 vdd ibias ibias vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 pd=1.42 as=0.1218 ad=0.1218 nf=1 w=0.42 l=20
X136 vdd ibias tn vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 ad=0.1218 ps=1.42 as=0.1218 pd=1.42 nf=1 w=0.42
X137 outn mb yon vss sky130_fd_pr__nfet_01v8_lvt
+ l=0.5 w=16 as=4.64 ad=4.64 pd=32.58 ps=32.58 nf=1
X138 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 l=20 pd=1.42 ad=0.1218 as=0.1218 nf=1 w=0.42
X139 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 l=20 ad=0.1218 w=0.42 pd=1.42 nf=1 ps=1.42
X140 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 as=0.1218 ps=1.42 nf=1 pd=1.42 w=0.42 l=20
X141 sn inn mb sn sky130_fd_pr__pfet_01v8_lvt
+ l=12 w=20 ad=5.8 ps=40.58 nf=1 pd=40.58 as=5.8
X142 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 as=0.1218 ad=0.1218 nf=1 l=20 pd=1.42 w=0.42
X143 vss outn tn tn sky130_fd_pr__pfet_01v8_lvt
+ w=16 pd=32.58 nf=1 ps=32.58 as=4.64 ad=4.64 l=4
X144 vdd ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 nf=1 pd=1.42 l=20 ad=0.1218 ps=1.42 as=0.1218
X145 vss ma ydp vss sky130_fd_pr__nfet_01v8_lvt
+ ad=4.64 pd=32.58 l=16 ps=32.58 nf=1 w=16 as=4.64
X146 sn g rn2 mid sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 as=0.1218 l=20 nf=1 ad=0.1218 w=0.42 ps=1.42
X147 vdd ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 ps=1.42 nf=1 pd=1.42 w=0.42 as=0.1218 l=20
X148 vss ma yop vss sky130_fd_pr__nfet_01v8_lvt
+ l=16 pd=32.58 w=16 ad=4.64 as=4.64 nf=1 ps=32.58
X149 sp inp mb sp sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ad=5.8 as=5.8 l=12 ps=40.58 w=20 pd=40.58
X150 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 pd=1.42 w=0.42 nf=1 ad=0.1218 ps=1.42 as=0.1218
X151 ma ma ydp vss sky130_fd_pr__nfet_01v8_lvt
+ ad=4.64 pd=32.58 nf=1 l=0.5 ps=32.58 w=16 as=4.64
X152 tn outn vss tn sky130_fd_pr__pfet_01v8_lvt
+ w=16 ps=32.58 l=4 ad=4.64 nf=1 pd=32.58 as=4.64
X153 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 pd=1.42 l=20 nf=1 ps=1.42 as=0.1218 ad=0.1218
X154 mid g rn2 mid sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 w=0.42 l=20 as=0.1218 nf=1 ps=1.42 ad=0.1218
X155 vdd ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 nf=1 l=20 as=0.1218 ps=1.42 w=0.42 ad=0.1218
X156 mid g rn1 mid sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 l=20 pd=1.42 ad=0.1218 w=0.42 as=0.1218 nf=1
X157 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 w=0.42 as=0.1218 nf=1 ps=1.42 ad=0.1218 l=20
X158 vdd ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 ad=0.1218 l=20 ps=1.42 pd=1.42 nf=1 as=0.1218
X159 rn6 g mid mid sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ad=0.1218 as=0.1218 nf=1 l=20 ps=1.42 w=0.42
X160 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 as=0.1218 l=20 ad=0.1218 pd=1.42 nf=1 ps=1.42
X161 vdd itune vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ad=5.8 pd=40.58 as=5.8 w=20 l=12 ps=40.58
X162 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 l=20 nf=1 ps=1.42 ad=0.1218 pd=1.42 as=0.1218
X163 vss mb ydn vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 ad=4.64 pd=32.58 ps=32.58 l=16 nf=1 as=4.64
X164 rn5 g sn mid sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 as=0.1218 l=20 ad=0.1218 pd=1.42 ps=1.42 nf=1
X165 ydn mb mb vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 l=0.5 as=4.64 nf=1 ad=4.64 pd=32.58 ps=32.58
X166 ydp ma vss vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 as=4.64 l=16 ps=32.58 pd=32.58 ad=4.64 nf=1
X167 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 as=0.1218 l=20 pd=1.42 ps=1.42 nf=1 ad=0.1218
X168 mb inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ ad=5.8 ps=40.58 as=5.8 nf=1 w=20 pd=40.58 l=12
X169 sn inn mb sn sky130_fd_pr__pfet_01v8_lvt
+ l=12 w=20 ps=40.58 ad=5.8 pd=40.58 nf=1 as=5.8
X170 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 w=0.42 nf=1 ad=0.1218 as=0.1218 ps=1.42 l=20
X171 vss mb ydn vss sky130_fd_pr__nfet_01v8_lvt
+ l=16 ad=4.64 as=4.64 ps=32.58 pd=32.58 nf=1 w=16
X172 vss ma ydp vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 l=16 as=4.64 ps=32.58 w=16 ad=4.64 pd=32.58
X173 vdd ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 w=0.42 nf=1 ps=1.42 ad=0.1218 as=0.1218 pd=1.42
X174 ma ma ydp vss sky130_fd_pr__nfet_01v8_lvt
+ l=0.5 w=16 nf=1 ad=4.64 as=4.64 ps=32.58 pd=32.58
X175 mid g rp3 mid sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 nf=1 l=20 w=0.42 as=0.1218 ad=0.1218 pd=1.42
X176 tn outn vss tn sky130_fd_pr__pfet_01v8_lvt
+ ps=32.58 nf=1 ad=4.64 pd=32.58 l=4 as=4.64 w=16
X177 sn inn mb sn sky130_fd_pr__pfet_01v8_lvt
+ l=12 as=5.8 pd=40.58 nf=1 w=20 ps=40.58 ad=5.8
X178 ykp cmc vss vss sky130_fd_pr__nfet_01v8_lvt
+ pd=1.42 nf=1 ad=0.1218 l=16 as=0.1218 w=0.42 ps=1.42
X179 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 nf=1 as=0.1218 pd=1.42 l=20 w=0.42 ps=1.42
X180 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 nf=1 pd=1.42 w=0.42 as=0.1218 ps=1.42 ad=0.1218
X181 outp cmc ykp vss sky130_fd_pr__nfet_01v8_lvt
+ as=0.29 l=0.5 ps=2.58 w=1 ad=0.29 pd=2.58 nf=1
X182 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 l=20 w=0.42 nf=1 as=0.1218 ad=0.1218 pd=1.42
X183 mid g rr2 mid sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 as=0.1218 pd=1.42 l=20 nf=1 ad=0.1218 w=0.42
X184 vdd ibias tp vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 pd=1.42 ps=1.42 as=0.1218 l=20 nf=1 w=0.42
X185 mb inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ w=20 pd=40.58 l=12 as=5.8 nf=1 ps=40.58 ad=5.8
X186 g fb vss vss sky130_fd_pr__nfet_01v8_lvt
+ ad=0.1218 pd=1.42 nf=1 w=0.42 as=0.1218 ps=1.42 l=16
X187 vss outp tp tp sky130_fd_pr__pfet_01v8_lvt
+ ps=32.58 as=4.64 pd=32.58 l=4 nf=1 w=16 ad=4.64
X188 vss mb yon vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 pd=32.58 nf=1 l=16 w=16 ad=4.64 as=4.64
X189 vdd ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 ps=1.42 nf=1 pd=1.42 as=0.1218 w=0.42 l=20
X190 sp g rp5 mid sky130_fd_pr__pfet_01v8_lvt
+ l=20 ps=1.42 w=0.42 pd=1.42 as=0.1218 nf=1 ad=0.1218
X191 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ps=1.42 w=0.42 ad=0.1218 as=0.1218 nf=1 l=20
X192 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 nf=1 l=20 w=0.42 pd=1.42 ps=1.42 ad=0.1218
X193 tn outn vss tn sky130_fd_pr__pfet_01v8_lvt
+ nf=1 l=4 ad=4.64 as=4.64 ps=32.58 pd=32.58 w=16
X194 g fb vss vss sky130_fd_pr__nfet_01v8_lvt
+ as=0.1218 l=16 nf=1 w=0.42 ad=0.1218 ps=1.42 pd=1.42
X195 tp outp vss tp sky130_fd_pr__pfet_01v8_lvt
+ as=4.64 ps=32.58 ad=4.64 pd=32.58 l=4 w=16 nf=1
X196 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ps=1.42 w=0.42 ad=0.1218 nf=1 as=0.1218 l=20
X197 vss ma yop vss sky130_fd_pr__nfet_01v8_lvt
+ pd=32.58 as=4.64 ad=4.64 ps=32.58 w=16 l=16 nf=1
X198 tp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 as=0.1218 pd=1.42 w=0.42 ad=0.1218 l=20 nf=1
X199 vdd ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 nf=1 ad=0.1218 w=0.42 as=0.1218 ps=1.42 pd=1.42
X200 mid g rr3 mid sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 nf=1 pd=1.42 w=0.42 as=0.1218 l=20 ps=1.42
X201 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 nf=1 ad=0.1218 ps=1.42 w=0.42 as=0.1218 pd=1.42
X202 yon mb vss vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 l=16 pd=32.58 ps=32.58 nf=1 as=4.64 ad=4.64
X203 tn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 w=0.42 as=0.1218 pd=1.42 ad=0.1218 nf=1 l=20
X204 vdd ibias ibias vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 pd=1.42 ps=1.42 nf=1 ad=0.1218 w=0.42 as=0.1218
X205 outp ma yop vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 ad=4.64 w=16 nf=1 l=0.5 pd=32.58 as=4.64
X206 vdd ibias tn vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 ad=0.1218 as=0.1218 pd=1.42 l=20 ps=1.42 nf=1
X207 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 ps=1.42 w=0.42 nf=1 pd=1.42 as=0.1218 l=20
X208 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 pd=1.42 ad=0.1218 ps=1.42 w=0.42 l=20 as=0.1218
X209 vdd ibias tn vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 ps=1.42 nf=1 w=0.42 ad=0.1218 as=0.1218 pd=1.42
X210 mid g rp1 mid sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 w=0.42 l=20 nf=1 as=0.1218 ad=0.1218 pd=1.42
X211 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 nf=1 ps=1.42 pd=1.42 ad=0.1218 w=0.42 as=0.1218
X212 vdd ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 l=20 pd=1.42 ad=0.1218 w=0.42 as=0.1218 nf=1
X213 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 l=20 w=0.42 pd=1.42 ps=1.42 nf=1 ad=0.1218
X214 tn outn vss tn sky130_fd_pr__pfet_01v8_lvt
+ l=4 pd=32.58 nf=1 ad=4.64 ps=32.58 w=16 as=4.64
X215 vdd ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ad=0.1218 w=0.42 pd=1.42 ps=1.42 as=0.1218 l=20
X216 mb inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ l=12 nf=1 ad=5.8 as=5.8 pd=40.58 w=20 ps=40.58
X217 vss fb g vss sky130_fd_pr__nfet_01v8_lvt
+ ad=0.1218 pd=1.42 w=0.42 as=0.1218 ps=1.42 l=16 nf=1
X218 yon mb outn vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 w=16 pd=32.58 l=0.5 nf=1 as=4.64 ad=4.64
X219 vdd ibias ibias vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ad=0.1218 w=0.42 l=20 as=0.1218 ps=1.42 nf=1
X220 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 ad=0.1218 ps=1.42 w=0.42 nf=1 l=20 pd=1.42
X221 tn outn vss tn sky130_fd_pr__pfet_01v8_lvt
+ pd=32.58 w=16 ps=32.58 ad=4.64 l=4 nf=1 as=4.64
X222 vdd ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 w=0.42 as=0.1218 ad=0.1218 l=20 pd=1.42 ps=1.42
X223 g itune vdd vss sky130_fd_pr__nfet_01v8_lvt
+ ad=4.64 w=16 ps=32.58 nf=1 pd=32.58 as=4.64 l=1
X224 mid g rn4 mid sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 w=0.42 l=20 nf=1 ps=1.42 as=0.1218 pd=1.42
X225 tp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 as=0.1218 l=20 w=0.42 pd=1.42 ps=1.42 ad=0.1218
X226 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 l=20 ad=0.1218 w=0.42 ps=1.42 nf=1 as=0.1218
X227 ydp ma ma vss sky130_fd_pr__nfet_01v8_lvt
+ pd=32.58 nf=1 ps=32.58 w=16 l=0.5 ad=4.64 as=4.64
X228 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 ps=1.42 l=20 w=0.42 pd=1.42 ad=0.1218 nf=1
X229 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 as=0.1218 ps=1.42 w=0.42 l=20 pd=1.42 ad=0.1218
X230 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 w=0.42 ps=1.42 as=0.1218 nf=1 pd=1.42 ad=0.1218
X231 mid g rn3 mid sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 as=0.1218 w=0.42 ad=0.1218 nf=1 l=20 ps=1.42
X232 mb mb ydn vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 pd=32.58 nf=1 w=16 ad=4.64 l=0.5 as=4.64
X233 vdd ibias fb vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 w=0.42 ad=0.1218 nf=1 l=20 ps=1.42 pd=1.42
X234 g fb vss vss sky130_fd_pr__nfet_01v8_lvt
+ as=0.1218 w=0.42 nf=1 ps=1.42 pd=1.42 l=16 ad=0.1218
X235 vdd ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 l=20 w=0.42 pd=1.42 ps=1.42 ad=0.1218 as=0.1218
X236 ma ma ydp vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 w=16 as=4.64 nf=1 ad=4.64 pd=32.58 l=0.5
X237 sp inp ma sp sky130_fd_pr__pfet_01v8_lvt
+ w=20 nf=1 ps=40.58 l=12 pd=40.58 ad=5.8 as=5.8
X238 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 l=20 as=0.1218 nf=1 ad=0.1218 pd=1.42 ps=1.42
X239 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 w=0.42 pd=1.42 l=20 ad=0.1218 nf=1 ps=1.42
X240 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 ad=0.1218 ps=1.42 w=0.42 pd=1.42 l=20 nf=1
X241 ykn cmc vss vss sky130_fd_pr__nfet_01v8_lvt
+ ad=0.1218 pd=1.42 w=0.42 as=0.1218 l=16 ps=1.42 nf=1
X242 vss outp tp tp sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 l=4 w=16
X243 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 nf=1 as=0.1218 l=20 w=0.42 pd=1.42 ad=0.1218
X244 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ w=20 l=12 ps=40.58 pd=40.58 nf=1 as=5.8 ad=5.8
X245 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
X246 sp inp sp sp sky130_fd_pr__pfet_01v8_lvt w=1 l=1
X247 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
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
