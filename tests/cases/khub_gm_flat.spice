* khub_gm as extracted: flat, devices renumbered
.subckt khub_gm vdd vss inp inn outp outn vcm ibias itune cmo cmc
X0 sp inp up sp sky130_fd_pr__pfet_01v8_lvt
+ as=5.8 ad=5.8 w=20 ps=40.58 nf=1 pd=40.58 l=12
X1 sp g rp1 mid sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 as=0.1218 w=0.42 pd=1.42 l=20 nf=1 ps=1.42
X2 rn1 g sn mid sky130_fd_pr__pfet_01v8_lvt
+ l=20 w=0.42 pd=1.42 nf=1 ad=0.1218 ps=1.42 as=0.1218
X3 tp ibias vtp vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 pd=1.42 nf=1 w=0.42 ad=0.1218 ps=1.42 l=20
X4 ykn cmc outn vss sky130_fd_pr__nfet_01v8_lvt
+ pd=2.58 as=0.29 ad=0.29 l=0.5 w=1 nf=1 ps=2.58
X5 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ps=1.42 as=0.1218 nf=1 ad=0.1218 l=20 w=0.42
X6 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 pd=1.42 ps=1.42 ad=0.1218 as=0.1218 w=0.42 l=20
X7 vss mb yon vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 l=16 ps=32.58 pd=32.58 ad=4.64 nf=1 as=4.64
X8 outp ibias vsp vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 ps=1.42 ad=0.1218 as=0.1218 nf=1 w=0.42 pd=1.42
X9 sn g rn3 mid sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 nf=1 ad=0.1218 as=0.1218 l=20 pd=1.42 w=0.42
X10 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 as=0.1218 ad=0.1218 w=0.42 pd=1.42 nf=1 l=20
X11 itune g rr2 mid sky130_fd_pr__pfet_01v8_lvt
+ l=20 w=0.42 ad=0.1218 ps=1.42 pd=1.42 as=0.1218 nf=1
X12 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 as=0.1218 pd=1.42 w=0.42 nf=1 l=20 ps=1.42
X13 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 pd=1.42 nf=1 as=0.1218 ad=0.1218 l=20 w=0.42
X14 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 pd=1.42 l=20 ad=0.1218 nf=1 as=0.1218 w=0.42
X15 vss fb g vss sky130_fd_pr__nfet_01v8_lvt
+ ad=0.1218 w=0.42 as=0.1218 pd=1.42 ps=1.42 l=16 nf=1
X16 outn ibias vsn vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 pd=1.42 ad=0.1218 ps=1.42 nf=1 w=0.42 as=0.1218
X17 outn ibias vsn vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 w=0.42 nf=1 pd=1.42 l=20 ps=1.42 ad=0.1218
X18 un bandb vss vss sky130_fd_pr__nfet_01v8
+ ps=2.58 l=1 pd=2.58 nf=1 as=0.29 w=1 ad=0.29
X19 outn ibias vsn vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ad=0.1218 l=20 ps=1.42 nf=1 as=0.1218 w=0.42
X20 g fb vss vss sky130_fd_pr__nfet_01v8_lvt
+ pd=1.42 ps=1.42 as=0.1218 ad=0.1218 w=0.42 nf=1 l=16
X21 vss band bandb vss sky130_fd_pr__nfet_01v8
+ ad=0.29 nf=1 ps=2.58 l=1 w=1 pd=2.58 as=0.29
X22 outn ibias vsn vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 as=0.1218 ad=0.1218 nf=1 l=20 ps=1.42 w=0.42
X23 vss fb g vss sky130_fd_pr__nfet_01v8_lvt
+ l=16 as=0.1218 ad=0.1218 pd=1.42 nf=1 w=0.42 ps=1.42
X24 sn inn un sn sky130_fd_pr__pfet_01v8_lvt
+ ad=5.8 nf=1 w=20 pd=40.58 as=5.8 l=12 ps=40.58
X25 vsn ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 nf=1 ps=1.42 as=0.1218 ad=0.1218 w=0.42 l=20
X26 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 pd=1.42 nf=1 ps=1.42 ad=0.1218 w=0.42 l=20
X27 mb mb ydn vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 ad=4.64 ps=32.58 as=4.64 l=0.5 pd=32.58 nf=1
X28 vss outp tp tp sky130_fd_pr__pfet_01v8_lvt
+ ps=32.58 pd=32.58 l=4 w=16 nf=1 ad=4.64 as=4.64
X29 rn5 g mid mid sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 w=0.42 ps=1.42 l=20 as=0.1218 pd=1.42 nf=1
X30 up inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ nf=1 w=20 ps=40.58 pd=40.58 l=12 as=5.8 ad=5.8
X31 tp ibias vtp vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 ps=1.42 as=0.1218 pd=1.42 nf=1 ad=0.1218 w=0.42
X32 itune g rr1 mid sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 as=0.1218 pd=1.42 l=20 ad=0.1218 nf=1 w=0.42
X33 tp ibias vtp vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 l=20 ps=1.42 pd=1.42 ad=0.1218 nf=1 w=0.42
X34 outn ibias vsn vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 ad=0.1218 l=20 nf=1 pd=1.42 as=0.1218 ps=1.42
X35 vss fb fb vss sky130_fd_pr__nfet_01v8_lvt
+ as=0.1218 nf=1 w=0.42 l=16 ad=0.1218 pd=1.42 ps=1.42
X36 vdd itune vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=40.58 nf=1 l=12 pd=40.58 as=5.8 ad=5.8 w=20
X37 vsp ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 nf=1 as=0.1218 ad=0.1218 ps=1.42 l=20 pd=1.42
X38 outp ma yop vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 ad=4.64 pd=32.58 l=0.5 as=4.64 ps=32.58 nf=1
X39 vsn ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ad=0.1218 w=0.42 l=20 ps=1.42 pd=1.42 as=0.1218
X40 bandb band vdd vdd sky130_fd_pr__pfet_01v8
+ nf=1 l=1 ad=0.29 w=1 as=0.29 ps=2.58 pd=2.58
X41 outp ibias vsp vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 ad=0.1218 l=20 as=0.1218 nf=1 w=0.42 pd=1.42
X42 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 nf=1 as=0.1218 ps=1.42 pd=1.42 l=20 w=0.42
X43 vss inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ as=5.8 w=20 ps=40.58 l=12 pd=40.58 ad=5.8 nf=1
X44 yop ma vss vss sky130_fd_pr__nfet_01v8_lvt
+ l=16 nf=1 w=16 ad=4.64 pd=32.58 ps=32.58 as=4.64
X45 mid g rp5 mid sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 nf=1 ps=1.42 l=20 as=0.1218 w=0.42 pd=1.42
X46 rp6 g mid mid sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 ps=1.42 nf=1 l=20 as=0.1218 pd=1.42 w=0.42
X47 vtn ibias tn vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 pd=1.42 nf=1 w=0.42 ps=1.42 as=0.1218 ad=0.1218
X48 outp ibias vsp vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 l=20 w=0.42 ad=0.1218 ps=1.42 pd=1.42 nf=1
X49 sn inn vss sn sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ps=40.58 w=20 ad=5.8 as=5.8 l=12 pd=40.58
X50 mid g rp4 mid sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ps=1.42 w=0.42 pd=1.42 l=20 ad=0.1218 as=0.1218
X51 outp cmc ykp vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 pd=2.58 ps=2.58 as=0.29 w=1 l=0.5 ad=0.29
X52 up inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ ad=5.8 l=12 pd=40.58 nf=1 w=20 ps=40.58 as=5.8
X53 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 ad=0.1218 l=20 ps=1.42 nf=1 w=0.42 pd=1.42
X54 outn ibias vsn vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 w=0.42 ad=0.1218 pd=1.42 ps=1.42 l=20 nf=1
X55 vsp ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 l=20 w=0.42 as=0.1218 nf=1 ps=1.42 ad=0.1218
X56 vss outp tp tp sky130_fd_pr__pfet_01v8_lvt
+ ps=32.58 as=4.64 nf=1 l=4 pd=32.58 ad=4.64 w=16
X57 tp vcm cmo tp sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ad=4.64 l=4 pd=32.58 w=16 ps=32.58 as=4.64
X58 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 l=20 nf=1 w=0.42 ps=1.42 ad=0.1218 as=0.1218
X59 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 l=20 as=0.1218 nf=1 ps=1.42 pd=1.42 ad=0.1218
X60 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 as=0.1218 ps=1.42 nf=1 pd=1.42 ad=0.1218 w=0.42
X61 vss cmo ycd vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 pd=1.42 ad=0.1218 ps=1.42 w=0.42 as=0.1218 l=16
X62 sn inn un sn sky130_fd_pr__pfet_01v8_lvt
+ l=12 w=20 nf=1 ps=40.58 as=5.8 ad=5.8 pd=40.58
X63 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 ad=0.1218 ps=1.42 w=0.42 nf=1 pd=1.42 l=20
X64 sp inp up sp sky130_fd_pr__pfet_01v8_lvt
+ ad=5.8 ps=40.58 as=5.8 pd=40.58 nf=1 l=12 w=20
X65 outp ma yop vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 w=16 l=0.5 nf=1 as=4.64 ad=4.64 pd=32.58
X66 mid g rp2 mid sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 pd=1.42 w=0.42 ps=1.42 ad=0.1218 nf=1 l=20
X67 vdd bandb vsp vdd sky130_fd_pr__pfet_01v8
+ nf=1 pd=16.58 w=8 ps=16.58 as=2.32 ad=2.32 l=0.5
X68 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 ps=1.42 pd=1.42 ad=0.1218 nf=1 as=0.1218 w=0.42
X69 vss cmc ykn vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 ps=1.42 l=16 w=0.42 ad=0.1218 as=0.1218 pd=1.42
X70 ydn mb mb vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 nf=1 ad=4.64 l=0.5 ps=32.58 as=4.64 pd=32.58
X71 sp g rp2 mid sky130_fd_pr__pfet_01v8_lvt
+ l=20 ps=1.42 w=0.42 pd=1.42 ad=0.1218 as=0.1218 nf=1
X72 rp3 g sp mid sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 nf=1 l=20 ps=1.42 ad=0.1218 as=0.1218 w=0.42
X73 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 l=20
X74 mb inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ ps=40.58 nf=1 as=5.8 pd=40.58 w=20 l=12 ad=5.8
X75 outp ibias vsp vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 as=0.1218 l=20 ps=1.42 pd=1.42 nf=1 ad=0.1218
X76 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 l=20 nf=1 pd=1.42 ps=1.42 as=0.1218 ad=0.1218
X77 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 nf=1 ad=0.1218 pd=1.42 l=20 w=0.42 as=0.1218
X78 yon mb outn vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 ad=4.64 as=4.64 l=0.5 w=16 pd=32.58 nf=1
X79 sp inp up sp sky130_fd_pr__pfet_01v8_lvt
+ ps=40.58 nf=1 ad=5.8 l=12 pd=40.58 w=20 as=5.8
X80 tn outn vss tn sky130_fd_pr__pfet_01v8_lvt
+ as=4.64 nf=1 pd=32.58 l=4 ps=32.58 w=16 ad=4.64
X81 vss outp tp tp sky130_fd_pr__pfet_01v8_lvt
+ w=16 pd=32.58 nf=1 ps=32.58 ad=4.64 l=4 as=4.64
X82 vss outn tn tn sky130_fd_pr__pfet_01v8_lvt
+ ps=32.58 pd=32.58 nf=1 l=4 ad=4.64 w=16 as=4.64
X83 outp ibias vsp vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 nf=1 l=20 ps=1.42 w=0.42 pd=1.42 as=0.1218
X84 sp inp up sp sky130_fd_pr__pfet_01v8_lvt
+ pd=40.58 ps=40.58 nf=1 ad=5.8 l=12 as=5.8 w=20
X85 sp inp ma sp sky130_fd_pr__pfet_01v8_lvt
+ ps=40.58 ad=5.8 pd=40.58 as=5.8 l=12 w=20 nf=1
X86 up inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ pd=40.58 as=5.8 nf=1 ps=40.58 ad=5.8 w=20 l=12
X87 outp ma yop vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 w=16 ps=32.58 ad=4.64 pd=32.58 l=0.5 as=4.64
X88 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 ad=0.1218 ps=1.42 nf=1 as=0.1218 pd=1.42 l=20
X89 tp outp vss tp sky130_fd_pr__pfet_01v8_lvt
+ pd=32.58 nf=1 ps=32.58 w=16 as=4.64 ad=4.64 l=4
X90 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ad=0.1218 as=0.1218 w=0.42 l=20 ps=1.42 pd=1.42
X91 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 pd=1.42 nf=1 as=0.1218 ad=0.1218 ps=1.42 w=0.42
X92 sp g rp4 mid sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 pd=1.42 l=20 w=0.42 ad=0.1218 ps=1.42 nf=1
X93 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 l=20 as=0.1218 nf=1 pd=1.42 ps=1.42 ad=0.1218
X94 vdd bandb vtp vdd sky130_fd_pr__pfet_01v8
+ as=2.32 ad=2.32 nf=1 w=8 pd=16.58 ps=16.58 l=0.5
X95 tn outn vss tn sky130_fd_pr__pfet_01v8_lvt
+ ad=4.64 as=4.64 pd=32.58 l=4 ps=32.58 w=16 nf=1
X96 outp ibias vsp vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 ps=1.42 as=0.1218 pd=1.42 nf=1 l=20 w=0.42
X97 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 l=20 ps=1.42 as=0.1218 nf=1 w=0.42 pd=1.42
X98 vss bandb up vss sky130_fd_pr__nfet_01v8
+ ad=0.29 w=1 as=0.29 ps=2.58 l=1 pd=2.58 nf=1
X99 tn outn vss tn sky130_fd_pr__pfet_01v8_lvt
+ ad=4.64 l=4 nf=1 pd=32.58 w=16 ps=32.58 as=4.64
X100 ydn mb vss vss sky130_fd_pr__nfet_01v8_lvt
+ pd=32.58 w=16 ps=32.58 nf=1 l=16 ad=4.64 as=4.64
X101 tn ibias vtn vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 nf=1 w=0.42 ps=1.42 ad=0.1218 as=0.1218 pd=1.42
X102 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ w=20 pd=40.58 as=5.8 nf=1 ps=40.58 l=12 ad=5.8
X103 sn g rn6 mid sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 nf=1 w=0.42 pd=1.42 l=20 as=0.1218 ad=0.1218
X104 vsp ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 ps=1.42 pd=1.42 l=20 w=0.42 nf=1 ad=0.1218
X105 sn inn un sn sky130_fd_pr__pfet_01v8_lvt
+ nf=1 w=20 l=12 ad=5.8 pd=40.58 ps=40.58 as=5.8
X106 vsp ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 pd=1.42 w=0.42 ps=1.42 ad=0.1218 l=20 nf=1
X107 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 l=20 as=0.1218 ps=1.42 pd=1.42 nf=1 ad=0.1218
X108 vsp ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ps=1.42 l=20 nf=1 w=0.42 as=0.1218 ad=0.1218
X109 vss outp tp tp sky130_fd_pr__pfet_01v8_lvt
+ as=4.64 ad=4.64 w=16 pd=32.58 nf=1 l=4 ps=32.58
X110 cn inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ l=12 ad=5.8 pd=40.58 as=5.8 w=20 nf=1 ps=40.58
X111 sn inn mb sn sky130_fd_pr__pfet_01v8_lvt
+ pd=40.58 ad=5.8 l=12 ps=40.58 w=20 nf=1 as=5.8
X112 tp ibias vtp vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 w=0.42 nf=1 ps=1.42 l=20 pd=1.42 as=0.1218
X113 tn outn vss tn sky130_fd_pr__pfet_01v8_lvt
+ l=4 nf=1 pd=32.58 ps=32.58 ad=4.64 w=16 as=4.64
X114 ydn mb vss vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 ad=4.64 l=16 w=16 pd=32.58 ps=32.58 as=4.64
X115 ma band up vss sky130_fd_pr__nfet_01v8
+ nf=1 pd=2.58 ad=0.29 as=0.29 l=1 w=1 ps=2.58
X116 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 l=20 as=0.1218 nf=1 ad=0.1218 w=0.42 pd=1.42
X117 rr1 g mid mid sky130_fd_pr__pfet_01v8_lvt
+ nf=1 as=0.1218 w=0.42 l=20 ad=0.1218 pd=1.42 ps=1.42
X118 mb mb ydn vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 as=4.64 pd=32.58 ad=4.64 ps=32.58 nf=1 l=0.5
X119 vss cmc ykp vss sky130_fd_pr__nfet_01v8_lvt
+ ps=1.42 as=0.1218 nf=1 l=16 pd=1.42 w=0.42 ad=0.1218
X120 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 l=20
X121 tn outn vss tn sky130_fd_pr__pfet_01v8_lvt
+ ps=32.58 w=16 ad=4.64 as=4.64 pd=32.58 nf=1 l=4
X122 vss outn tn tn sky130_fd_pr__pfet_01v8_lvt
+ ad=4.64 w=16 ps=32.58 nf=1 l=4 as=4.64 pd=32.58
X123 un inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ as=5.8 w=20 ps=40.58 pd=40.58 l=12 ad=5.8 nf=1
X124 yon mb outn vss sky130_fd_pr__nfet_01v8_lvt
+ pd=32.58 l=0.5 as=4.64 ad=4.64 ps=32.58 nf=1 w=16
X125 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 w=0.42 ad=0.1218 nf=1 l=20 as=0.1218 pd=1.42
X126 g fb vss vss sky130_fd_pr__nfet_01v8_lvt
+ as=0.1218 nf=1 pd=1.42 w=0.42 ad=0.1218 l=16 ps=1.42
X127 ydp ma vss vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 l=16 nf=1 ad=4.64 pd=32.58 as=4.64 w=16
X128 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 as=0.1218 pd=1.42 w=0.42 l=20 ad=0.1218 nf=1
X129 rr3 g itune mid sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 ps=1.42 l=20 pd=1.42 ad=0.1218 nf=1 as=0.1218
X130 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ad=0.1218 as=0.1218 pd=1.42 w=0.42 ps=1.42 l=20
X131 up inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ l=12 ps=40.58 w=20 pd=40.58 nf=1 as=5.8 ad=5.8
X132 vdd ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 ps=1.42 pd=1.42 as=0.1218 w=0.42 l=20 nf=1
X133 rn4 g sn mid sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 pd=1.42 as=0.1218 ad=0.1218 nf=1 l=20 w=0.42
X134 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 nf=1 pd=1.42 ad=0.1218 as=0.1218 l=20 ps=1.42
X135 tn outn vss tn sky130_fd_pr__pfet_01v8_lvt
+ w=16 ad=4.64 nf=1 as=4.64 pd=32.58 l=4 ps=32.58
X136 outn ibias vsn vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 w=0.42 ps=1.42 as=0.1218 nf=1 ad=0.1218 l=20
X137 sp g rp6 mid sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 w=0.42 nf=1 as=0.1218 ps=1.42 l=20 pd=1.42
X138 tp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ad=0.1218 pd=1.42 l=20 as=0.1218 ps=1.42 w=0.42
X139 vss ma yop vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 nf=1 pd=32.58 l=16 ps=32.58 as=4.64 ad=4.64
X140 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ad=0.1218 nf=1 l=20 w=0.42 as=0.1218 ps=1.42
X141 ykn cmc outn vss sky130_fd_pr__nfet_01v8_lvt
+ ps=2.58 as=0.29 l=0.5 pd=2.58 ad=0.29 nf=1 w=1
X142 vss mb ydn vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 l=16 as=4.64 w=16 nf=1 pd=32.58 ad=4.64
X143 vss outp tp tp sky130_fd_pr__pfet_01v8_lvt
+ nf=1 as=4.64 ps=32.58 w=16 pd=32.58 l=4 ad=4.64
X144 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 ad=0.1218 ps=1.42 w=0.42 l=20 nf=1 pd=1.42
X145 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ps=1.42 pd=1.42 l=20 as=0.1218 ad=0.1218 w=0.42
X146 tn ibias vtn vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 ps=1.42 as=0.1218 nf=1 ad=0.1218 l=20 pd=1.42
X147 outn ibias vsn vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 nf=1 ad=0.1218 w=0.42 pd=1.42 ps=1.42 as=0.1218
X148 outp ibias vsp vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 as=0.1218 l=20 nf=1 pd=1.42 ad=0.1218 ps=1.42
X149 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 as=0.1218 l=20 w=0.42 ps=1.42 pd=1.42 ad=0.1218
X150 vsp ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 w=0.42 nf=1 ps=1.42 l=20 as=0.1218 ad=0.1218
X151 vsp ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 w=0.42 l=20 pd=1.42 ps=1.42 ad=0.1218 nf=1
X152 vtn ibias tn vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 w=0.42 ps=1.42 ad=0.1218 l=20 pd=1.42 nf=1
X153 un inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ as=5.8 l=12 w=20 ad=5.8 pd=40.58 nf=1 ps=40.58
X154 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 w=0.42 as=0.1218 nf=1 ad=0.1218 ps=1.42 l=20
X155 un band mb vss sky130_fd_pr__nfet_01v8
+ ps=2.58 as=0.29 ad=0.29 l=1 pd=2.58 nf=1 w=1
X156 tp outp vss tp sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ps=32.58 w=16 pd=32.58 as=4.64 l=4 ad=4.64
X157 ydp ma vss vss sky130_fd_pr__nfet_01v8_lvt
+ as=4.64 nf=1 ps=32.58 ad=4.64 l=16 w=16 pd=32.58
X158 sn g rn2 mid sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 ad=0.1218 w=0.42 nf=1 as=0.1218 l=20 pd=1.42
X159 outn mb yon vss sky130_fd_pr__nfet_01v8_lvt
+ l=0.5 ps=32.58 nf=1 as=4.64 ad=4.64 w=16 pd=32.58
X160 vss ma yop vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 w=16 l=16 pd=32.58 nf=1 as=4.64 ad=4.64
X161 sp inp cp sp sky130_fd_pr__pfet_01v8_lvt
+ nf=1 as=5.8 pd=40.58 ps=40.58 w=20 l=12 ad=5.8
X162 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 w=0.42 ps=1.42 nf=1 as=0.1218 pd=1.42 l=20
X163 vdd bandb vsn vdd sky130_fd_pr__pfet_01v8
+ w=8 ad=2.32 l=0.5 nf=1 ps=16.58 as=2.32 pd=16.58
X164 vtp ibias tp vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 w=0.42 pd=1.42 as=0.1218 ps=1.42 nf=1 l=20
X165 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 w=0.42 as=0.1218 pd=1.42 l=20 ps=1.42 nf=1
X166 rn2 g mid mid sky130_fd_pr__pfet_01v8_lvt
+ nf=1 pd=1.42 ad=0.1218 l=20 ps=1.42 as=0.1218 w=0.42
X167 vdd ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 pd=1.42 nf=1 as=0.1218 ps=1.42 l=20 ad=0.1218
X168 rn1 g mid mid sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 l=20 ps=1.42 nf=1 ad=0.1218 pd=1.42 w=0.42
X169 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 nf=1 ad=0.1218 pd=1.42 ps=1.42 as=0.1218 l=20
X170 outn ibias vsn vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 w=0.42 ad=0.1218 pd=1.42 ps=1.42 nf=1 as=0.1218
X171 rn6 g mid mid sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 l=20 pd=1.42 nf=1 ad=0.1218 ps=1.42 as=0.1218
X172 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 l=20 ps=1.42 nf=1 ad=0.1218 pd=1.42 as=0.1218
X173 vdd itune vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=40.58 ps=40.58 l=12 w=20 ad=5.8 nf=1 as=5.8
X174 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ps=1.42 l=20 nf=1 as=0.1218 w=0.42 ad=0.1218
X175 yon mb vss vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 ad=4.64 as=4.64 l=16 pd=32.58 nf=1 ps=32.58
X176 rn5 g sn mid sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 as=0.1218 l=20 nf=1 w=0.42 ad=0.1218 pd=1.42
X177 outn ibias vsn vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 l=20 ad=0.1218 as=0.1218 w=0.42 pd=1.42 ps=1.42
X178 vss ma ydp vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 l=16 as=4.64 ad=4.64 pd=32.58 ps=32.58 nf=1
X179 outp ibias vsp vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 w=0.42 pd=1.42 ps=1.42 nf=1 as=0.1218 l=20
X180 sn inn un sn sky130_fd_pr__pfet_01v8_lvt
+ pd=40.58 ps=40.58 w=20 l=12 ad=5.8 nf=1 as=5.8
X181 un inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ ps=40.58 pd=40.58 ad=5.8 as=5.8 w=20 l=12 nf=1
X182 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 as=0.1218 pd=1.42 ps=1.42 ad=0.1218 w=0.42 l=20
X183 vss mb ydn vss sky130_fd_pr__nfet_01v8_lvt
+ as=4.64 w=16 ad=4.64 l=16 ps=32.58 pd=32.58 nf=1
X184 vss ma ydp vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 as=4.64 l=16 ad=4.64 pd=32.58 ps=32.58 w=16
X185 vss outp tp tp sky130_fd_pr__pfet_01v8_lvt
+ ps=32.58 pd=32.58 ad=4.64 as=4.64 w=16 l=4 nf=1
X186 ma ma ydp vss sky130_fd_pr__nfet_01v8_lvt
+ pd=32.58 ps=32.58 as=4.64 l=0.5 w=16 nf=1 ad=4.64
X187 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 nf=1 pd=1.42 l=20 as=0.1218 ad=0.1218 w=0.42
X188 vtn ibias tn vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 pd=1.42 as=0.1218 ad=0.1218 l=20 nf=1 ps=1.42
X189 rp3 g mid mid sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 pd=1.42 nf=1 ad=0.1218 l=20 w=0.42 ps=1.42
X190 outn ibias vsn vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 ps=1.42 l=20 w=0.42 as=0.1218 pd=1.42 nf=1
X191 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ l=12 w=20 nf=1 ad=5.8 pd=40.58 as=5.8 ps=40.58
X192 un inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ ad=5.8 w=20 l=12 ps=40.58 nf=1 pd=40.58 as=5.8
X193 tp outp vss tp sky130_fd_pr__pfet_01v8_lvt
+ ad=4.64 pd=32.58 nf=1 as=4.64 w=16 ps=32.58 l=4
X194 vss cmc ykp vss sky130_fd_pr__nfet_01v8_lvt
+ ps=1.42 as=0.1218 pd=1.42 nf=1 l=16 ad=0.1218 w=0.42
X195 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 ad=0.1218 nf=1 pd=1.42 w=0.42 ps=1.42 l=20
X196 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ad=0.1218 ps=1.42 as=0.1218 nf=1 w=0.42 l=20
X197 ykp cmc outp vss sky130_fd_pr__nfet_01v8_lvt
+ w=1 l=0.5 ps=2.58 nf=1 ad=0.29 pd=2.58 as=0.29
X198 vdd ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 l=20 ps=1.42 as=0.1218 ad=0.1218 w=0.42 pd=1.42
X199 rr2 g mid mid sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 l=20 nf=1 ps=1.42 pd=1.42 ad=0.1218 as=0.1218
X200 vdd ibias tn vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 as=0.1218 pd=1.42 l=20 ad=0.1218 ps=1.42 nf=1
X201 un inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ ps=40.58 pd=40.58 ad=5.8 as=5.8 nf=1 l=12 w=20
X202 g fb vss vss sky130_fd_pr__nfet_01v8_lvt
+ w=0.42 as=0.1218 pd=1.42 l=16 nf=1 ps=1.42 ad=0.1218
X203 cn band ma vss sky130_fd_pr__nfet_01v8
+ pd=2.58 nf=1 ps=2.58 l=1 w=1 as=0.29 ad=0.29
X204 tn vcm cmo tn sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ad=4.64 as=4.64 w=16 pd=32.58 l=4 ps=32.58
X205 yon mb vss vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 pd=32.58 ps=32.58 l=16 as=4.64 ad=4.64 w=16
X206 vdd ibias tp vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 as=0.1218 ps=1.42 nf=1 pd=1.42 w=0.42 ad=0.1218
X207 sp g rp5 mid sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 pd=1.42 l=20 nf=1 ps=1.42 ad=0.1218 as=0.1218
X208 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ps=1.42 w=0.42 l=20 ad=0.1218 nf=1 as=0.1218
X209 vdd ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 l=20 pd=1.42 as=0.1218 ps=1.42 nf=1 ad=0.1218
X210 vss bandb cn vss sky130_fd_pr__nfet_01v8
+ ps=2.58 pd=2.58 w=1 as=0.29 nf=1 ad=0.29 l=1
X211 vss fb g vss sky130_fd_pr__nfet_01v8_lvt
+ ad=0.1218 w=0.42 as=0.1218 ps=1.42 pd=1.42 l=16 nf=1
X212 vss outn tn tn sky130_fd_pr__pfet_01v8_lvt
+ ps=32.58 w=16 as=4.64 l=4 nf=1 pd=32.58 ad=4.64
X213 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 nf=1 as=0.1218 pd=1.42 ps=1.42 ad=0.1218 w=0.42
X214 yop ma vss vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 l=16 ps=32.58 nf=1 ad=4.64 as=4.64 pd=32.58
X215 vdd ibias tn vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 nf=1 as=0.1218 ad=0.1218 pd=1.42 w=0.42 l=20
X216 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 pd=1.42 as=0.1218 w=0.42 l=20 ad=0.1218 nf=1
X217 rr3 g mid mid sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 nf=1 w=0.42 ad=0.1218 pd=1.42 l=20 ps=1.42
X218 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 ps=1.42 nf=1 pd=1.42 l=20 w=0.42 as=0.1218
X219 vss mb yon vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 as=4.64 pd=32.58 nf=1 w=16 l=16 ad=4.64
X220 cp band mb vss sky130_fd_pr__nfet_01v8
+ l=1 ps=2.58 ad=0.29 nf=1 w=1 as=0.29 pd=2.58
X221 vdd ibias ibias vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 pd=1.42 l=20 ps=1.42 as=0.1218 ad=0.1218 w=0.42
X222 yop ma outp vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 w=16 l=0.5 pd=32.58 ad=4.64 ps=32.58 as=4.64
X223 cp bandb vss vss sky130_fd_pr__nfet_01v8
+ l=1 ad=0.29 w=1 as=0.29 pd=2.58 ps=2.58 nf=1
X224 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 ps=1.42 w=0.42 nf=1 pd=1.42 l=20 ad=0.1218
X225 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 l=20 pd=1.42 w=0.42 nf=1 ad=0.1218 ps=1.42
X226 ycd cmo cmo vss sky130_fd_pr__nfet_01v8_lvt
+ ad=0.29 pd=2.58 w=1 as=0.29 ps=2.58 nf=1 l=0.5
X227 mid g rp1 mid sky130_fd_pr__pfet_01v8_lvt
+ l=20 ad=0.1218 pd=1.42 w=0.42 as=0.1218 ps=1.42 nf=1
X228 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 pd=1.42 ad=0.1218 l=20 as=0.1218 ps=1.42 nf=1
X229 vsp ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 ad=0.1218 nf=1 ps=1.42 l=20 w=0.42 pd=1.42
X230 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 pd=1.42 as=0.1218 l=20 nf=1 w=0.42 ad=0.1218
X231 vss cmc ykn vss sky130_fd_pr__nfet_01v8_lvt
+ ad=0.1218 nf=1 l=16 w=0.42 pd=1.42 as=0.1218 ps=1.42
X232 vdd ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 l=20 pd=1.42 ps=1.42 as=0.1218 w=0.42 nf=1
X233 vtn bandb vdd vdd sky130_fd_pr__pfet_01v8
+ l=0.5 w=8 as=2.32 pd=16.58 ps=16.58 nf=1 ad=2.32
X234 vss fb g vss sky130_fd_pr__nfet_01v8_lvt
+ pd=1.42 ps=1.42 ad=0.1218 l=16 nf=1 as=0.1218 w=0.42
X235 yon mb outn vss sky130_fd_pr__nfet_01v8_lvt
+ l=0.5 pd=32.58 w=16 as=4.64 nf=1 ad=4.64 ps=32.58
X236 vdd ibias ibias vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 w=0.42 ad=0.1218 l=20 nf=1 as=0.1218 pd=1.42
X237 vsn ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 as=0.1218 w=0.42 nf=1 l=20 pd=1.42 ps=1.42
X238 outn ibias vsn vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 nf=1 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=20
X239 vsp ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 as=0.1218 ad=0.1218 w=0.42 pd=1.42 ps=1.42 l=20
X240 vdd itune g vss sky130_fd_pr__nfet_01v8_lvt
+ l=1 nf=1 ad=4.64 as=4.64 pd=32.58 w=16 ps=32.58
X241 mid g rn4 mid sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 l=20 ad=0.1218 w=0.42 ps=1.42 as=0.1218 nf=1
X242 vtp ibias tp vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 pd=1.42 as=0.1218 l=20 ps=1.42 ad=0.1218 nf=1
X243 vtn ibias tn vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 w=0.42 nf=1 l=20 pd=1.42 ps=1.42 ad=0.1218
X244 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 l=20 ad=0.1218 w=0.42 pd=1.42 ps=1.42 nf=1
X245 ma ma ydp vss sky130_fd_pr__nfet_01v8_lvt
+ ad=4.64 pd=32.58 l=0.5 as=4.64 w=16 ps=32.58 nf=1
X246 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ad=0.1218 as=0.1218 ps=1.42 nf=1 w=0.42 l=20
X247 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 pd=1.42 as=0.1218 w=0.42 l=20 nf=1 ps=1.42
X248 vsn ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ad=0.1218 nf=1 as=0.1218 w=0.42 l=20 ps=1.42
X249 rn3 g mid mid sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 nf=1 ps=1.42 l=20 w=0.42 ad=0.1218 as=0.1218
X250 mb mb ydn vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 ps=32.58 ad=4.64 nf=1 pd=32.58 l=0.5 as=4.64
X251 vdd ibias fb vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 as=0.1218 w=0.42 nf=1 ad=0.1218 l=20 pd=1.42
X252 g fb vss vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 ps=1.42 ad=0.1218 l=16 as=0.1218 w=0.42 pd=1.42
X253 vsn ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 nf=1 ad=0.1218 ps=1.42 as=0.1218 w=0.42 l=20
X254 ma ma ydp vss sky130_fd_pr__nfet_01v8_lvt
+ ad=4.64 ps=32.58 pd=32.58 nf=1 l=0.5 as=4.64 w=16
X255 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 pd=1.42 ps=1.42 as=0.1218 w=0.42 nf=1 ad=0.1218
X256 ma ma ydp vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 w=16 pd=32.58 ps=32.58 ad=4.64 l=0.5 as=4.64
X257 up inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ ad=5.8 pd=40.58 nf=1 l=12 w=20 as=5.8 ps=40.58
X258 sn inn mb sn sky130_fd_pr__pfet_01v8_lvt
+ w=20 ps=40.58 nf=1 as=5.8 pd=40.58 ad=5.8 l=12
X259 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
X260 sp inp sp sp sky130_fd_pr__pfet_01v8_lvt w=1 l=1
X261 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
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
