* khub_gm as extracted: flat, devices renumbered
.subckt khub_gm vdd vss inp inn outp outn vcm ibias itune cmo cmc
X0 tn outn vss tn sky130_fd_pr__pfet_01v8_lvt
+ as=4.64 ad=4.64 w=16 ps=32.58 nf=1 pd=32.58 l=4
X1 vsp ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 as=0.1218 w=0.42 pd=1.42 l=20 nf=1 ps=1.42
X2 mb inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ l=12 w=20 pd=40.58 nf=1 ad=5.8 ps=40.58 as=5.8
X3 outn ibias vsn vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 pd=1.42 nf=1 w=0.42 ad=0.1218 ps=1.42 l=20
X4 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 as=0.1218 ad=0.1218 l=20 w=0.42 nf=1 ps=1.42
X5 vss outp tp tp sky130_fd_pr__pfet_01v8_lvt
+ pd=32.58 ps=32.58 as=4.64 nf=1 ad=4.64 l=4 w=16
X6 vss outn tn tn sky130_fd_pr__pfet_01v8_lvt
+ nf=1 pd=32.58 ps=32.58 ad=4.64 as=4.64 w=16 l=4
X7 tn outn vss tn sky130_fd_pr__pfet_01v8_lvt
+ w=16 l=4 ps=32.58 pd=32.58 ad=4.64 nf=1 as=4.64
X8 vdd itune vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ l=12 ps=40.58 ad=5.8 as=5.8 nf=1 w=20 pd=40.58
X9 vss mb ydn vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 nf=1 ad=4.64 as=4.64 l=16 pd=32.58 w=16
X10 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 as=0.1218 ad=0.1218 w=0.42 pd=1.42 nf=1 l=20
X11 ydn mb vss vss sky130_fd_pr__nfet_01v8_lvt
+ l=16 w=16 ad=4.64 ps=32.58 pd=32.58 as=4.64 nf=1
X12 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 as=0.1218 pd=1.42 w=0.42 nf=1 l=20 ps=1.42
X13 tp ibias vtp vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 pd=1.42 nf=1 as=0.1218 ad=0.1218 l=20 w=0.42
X14 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 pd=1.42 l=20 ad=0.1218 nf=1 as=0.1218 w=0.42
X15 sp inp up sp sky130_fd_pr__pfet_01v8_lvt
+ ad=5.8 w=20 as=5.8 pd=40.58 ps=40.58 l=12 nf=1
X16 outn ibias vsn vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 pd=1.42 ad=0.1218 ps=1.42 nf=1 w=0.42 as=0.1218
X17 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 w=0.42 nf=1 pd=1.42 l=20 ps=1.42 ad=0.1218
X18 vsn ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 l=20 pd=1.42 nf=1 as=0.1218 w=0.42 ad=0.1218
X19 mid g rn6 mid sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ad=0.1218 l=20 ps=1.42 nf=1 as=0.1218 w=0.42
X20 outn ibias vsn vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ps=1.42 as=0.1218 ad=0.1218 w=0.42 nf=1 l=20
X21 vsp ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 nf=1 ps=1.42 l=20 w=0.42 pd=1.42 as=0.1218
X22 up inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ pd=40.58 as=5.8 ad=5.8 nf=1 l=12 ps=40.58 w=20
X23 ykn cmc outn vss sky130_fd_pr__nfet_01v8_lvt
+ l=0.5 as=0.29 ad=0.29 pd=2.58 nf=1 w=1 ps=2.58
X24 sn g rn2 mid sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 nf=1 w=0.42 pd=1.42 as=0.1218 l=20 ps=1.42
X25 un bandb vss vss sky130_fd_pr__nfet_01v8
+ pd=2.58 nf=1 ps=2.58 as=0.29 ad=0.29 w=1 l=1
X26 rp2 g sp mid sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 pd=1.42 nf=1 ps=1.42 ad=0.1218 w=0.42 l=20
X27 un inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ w=20 ad=5.8 ps=40.58 as=5.8 l=12 pd=40.58 nf=1
X28 fb ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 pd=1.42 l=20 w=0.42 nf=1 ad=0.1218 as=0.1218
X29 sp g rp4 mid sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 w=0.42 ps=1.42 l=20 as=0.1218 pd=1.42 nf=1
X30 tp ibias vtp vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 w=0.42 ps=1.42 pd=1.42 l=20 as=0.1218 ad=0.1218
X31 outn ibias vsn vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 ps=1.42 as=0.1218 pd=1.42 nf=1 ad=0.1218 w=0.42
X32 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 as=0.1218 pd=1.42 l=20 ad=0.1218 nf=1 w=0.42
X33 outn ibias vsn vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 l=20 ps=1.42 pd=1.42 ad=0.1218 nf=1 w=0.42
X34 outp ibias vsp vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 ad=0.1218 l=20 nf=1 pd=1.42 as=0.1218 ps=1.42
X35 vsp ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 nf=1 w=0.42 l=20 ad=0.1218 pd=1.42 ps=1.42
X36 ydn mb vss vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 nf=1 l=16 pd=32.58 as=4.64 ad=4.64 w=16
X37 ykp cmc outp vss sky130_fd_pr__nfet_01v8_lvt
+ w=1 nf=1 as=0.29 ad=0.29 ps=2.58 l=0.5 pd=2.58
X38 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 ad=0.1218 pd=1.42 l=20 as=0.1218 ps=1.42 nf=1
X39 sn inn un sn sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ad=5.8 w=20 l=12 ps=40.58 pd=40.58 as=5.8
X40 tp ibias vtp vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 l=20 ad=0.1218 w=0.42 as=0.1218 ps=1.42 pd=1.42
X41 vss outn tn tn sky130_fd_pr__pfet_01v8_lvt
+ ps=32.58 ad=4.64 l=4 as=4.64 nf=1 w=16 pd=32.58
X42 sp inp vss sp sky130_fd_pr__pfet_01v8_lvt
+ ad=5.8 nf=1 as=5.8 ps=40.58 pd=40.58 l=12 w=20
X43 mid g rp6 mid sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 w=0.42 ps=1.42 l=20 pd=1.42 ad=0.1218 nf=1
X44 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 nf=1 w=0.42 ad=0.1218 pd=1.42 ps=1.42 as=0.1218
X45 outp ma yop vss sky130_fd_pr__nfet_01v8_lvt
+ ad=4.64 nf=1 ps=32.58 l=0.5 as=4.64 w=16 pd=32.58
X46 vss ma ydp vss sky130_fd_pr__nfet_01v8_lvt
+ ad=4.64 ps=32.58 nf=1 l=16 as=4.64 pd=32.58 w=16
X47 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 pd=1.42 nf=1 w=0.42 ps=1.42 as=0.1218 ad=0.1218
X48 vsn bandb vdd vdd sky130_fd_pr__pfet_01v8
+ as=2.32 l=0.5 w=8 ad=2.32 ps=16.58 pd=16.58 nf=1
X49 rn1 g mid mid sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ps=1.42 w=0.42 ad=0.1218 as=0.1218 l=20 pd=1.42
X50 outn ibias vsn vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ps=1.42 w=0.42 pd=1.42 l=20 ad=0.1218 as=0.1218
X51 up inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ nf=1 pd=40.58 ps=40.58 as=5.8 w=20 l=12 ad=5.8
X52 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 l=20 pd=1.42 nf=1 w=0.42 ps=1.42 as=0.1218
X53 vss outp tp tp sky130_fd_pr__pfet_01v8_lvt
+ as=4.64 ad=4.64 l=4 ps=32.58 nf=1 w=16 pd=32.58
X54 bandb band vdd vdd sky130_fd_pr__pfet_01v8
+ as=0.29 w=1 ad=0.29 pd=2.58 ps=2.58 l=1 nf=1
X55 rp5 g mid mid sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 l=20 w=0.42 as=0.1218 nf=1 ps=1.42 ad=0.1218
X56 cmo vcm tp tp sky130_fd_pr__pfet_01v8_lvt
+ ps=32.58 as=4.64 nf=1 l=4 pd=32.58 ad=4.64 w=16
X57 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ad=0.1218 l=20 pd=1.42 w=0.42 ps=1.42 as=0.1218
X58 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 l=20 nf=1 w=0.42 ps=1.42 ad=0.1218 as=0.1218
X59 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 l=20 as=0.1218 nf=1 ps=1.42 pd=1.42 ad=0.1218
X60 vtn ibias tn vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 as=0.1218 ps=1.42 nf=1 pd=1.42 ad=0.1218 w=0.42
X61 vss ma ydp vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 pd=32.58 ad=4.64 ps=32.58 w=16 as=4.64 l=16
X62 vss band bandb vss sky130_fd_pr__nfet_01v8
+ l=1 w=1 nf=1 ps=2.58 as=0.29 ad=0.29 pd=2.58
X63 sp inp up sp sky130_fd_pr__pfet_01v8_lvt
+ as=5.8 ad=5.8 ps=40.58 w=20 nf=1 pd=40.58 l=12
X64 vdd ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 ps=1.42 as=0.1218 pd=1.42 nf=1 l=20 w=0.42
X65 rp3 g sp mid sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 w=0.42 l=20 nf=1 as=0.1218 ad=0.1218 pd=1.42
X66 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 pd=1.42 w=0.42 ps=1.42 ad=0.1218 nf=1 l=20
X67 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 pd=1.42 w=0.42 ps=1.42 as=0.1218 ad=0.1218 l=20
X68 outp cmc ykp vss sky130_fd_pr__nfet_01v8_lvt
+ l=0.5 ps=2.58 pd=2.58 ad=0.29 nf=1 as=0.29 w=1
X69 rr2 g itune mid sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ps=1.42 l=20 w=0.42 ad=0.1218 as=0.1218 pd=1.42
X70 rr3 g itune mid sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 nf=1 ad=0.1218 l=20 ps=1.42 as=0.1218 pd=1.42
X71 rp3 g mid mid sky130_fd_pr__pfet_01v8_lvt
+ l=20 ps=1.42 w=0.42 pd=1.42 ad=0.1218 as=0.1218 nf=1
X72 g fb vss vss sky130_fd_pr__nfet_01v8_lvt
+ pd=1.42 nf=1 l=16 ps=1.42 ad=0.1218 as=0.1218 w=0.42
X73 mb inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ w=20 as=5.8 ad=5.8 ps=40.58 pd=40.58 nf=1 l=12
X74 ydn mb vss vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 nf=1 as=4.64 pd=32.58 w=16 l=16 ad=4.64
X75 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 as=0.1218 l=20 ps=1.42 pd=1.42 nf=1 ad=0.1218
X76 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 l=20 nf=1 pd=1.42 ps=1.42 as=0.1218 ad=0.1218
X77 vss cmc ykn vss sky130_fd_pr__nfet_01v8_lvt
+ ps=1.42 nf=1 ad=0.1218 pd=1.42 l=16 w=0.42 as=0.1218
X78 sp inp up sp sky130_fd_pr__pfet_01v8_lvt
+ ps=40.58 ad=5.8 as=5.8 l=12 w=20 pd=40.58 nf=1
X79 vss fb g vss sky130_fd_pr__nfet_01v8_lvt
+ ps=1.42 nf=1 ad=0.1218 l=16 pd=1.42 w=0.42 as=0.1218
X80 sn g rn4 mid sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 nf=1 pd=1.42 l=20 ps=1.42 w=0.42 ad=0.1218
X81 outp ibias vsp vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 pd=1.42 nf=1 ps=1.42 ad=0.1218 l=20 as=0.1218
X82 yon mb vss vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 pd=32.58 nf=1 l=16 ad=4.64 w=16 as=4.64
X83 up inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ ad=5.8 nf=1 l=12 ps=40.58 w=20 pd=40.58 as=5.8
X84 sp inp ma sp sky130_fd_pr__pfet_01v8_lvt
+ pd=40.58 ps=40.58 nf=1 ad=5.8 l=12 as=5.8 w=20
X85 sp inp up sp sky130_fd_pr__pfet_01v8_lvt
+ ps=40.58 ad=5.8 pd=40.58 as=5.8 l=12 w=20 nf=1
X86 ykp cmc vss vss sky130_fd_pr__nfet_01v8_lvt
+ pd=1.42 as=0.1218 nf=1 ps=1.42 ad=0.1218 w=0.42 l=16
X87 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 w=0.42 ps=1.42 ad=0.1218 pd=1.42 l=20 as=0.1218
X88 tp outp vss tp sky130_fd_pr__pfet_01v8_lvt
+ w=16 ad=4.64 ps=32.58 nf=1 as=4.64 pd=32.58 l=4
X89 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 nf=1 ps=1.42 w=0.42 as=0.1218 ad=0.1218 l=20
X90 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ad=0.1218 as=0.1218 w=0.42 l=20 ps=1.42 pd=1.42
X91 sp g rp5 mid sky130_fd_pr__pfet_01v8_lvt
+ l=20 pd=1.42 nf=1 as=0.1218 ad=0.1218 ps=1.42 w=0.42
X92 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 pd=1.42 l=20 w=0.42 ad=0.1218 ps=1.42 nf=1
X93 vdd bandb vtp vdd sky130_fd_pr__pfet_01v8
+ w=8 l=0.5 as=2.32 nf=1 pd=16.58 ps=16.58 ad=2.32
X94 yop ma outp vss sky130_fd_pr__nfet_01v8_lvt
+ as=4.64 ad=4.64 nf=1 w=16 pd=32.58 ps=32.58 l=0.5
X95 vsp ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 as=0.1218 pd=1.42 l=20 ps=1.42 w=0.42 nf=1
X96 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 ps=1.42 as=0.1218 pd=1.42 nf=1 l=20 w=0.42
X97 outn ibias vsn vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 l=20 ps=1.42 as=0.1218 nf=1 w=0.42 pd=1.42
X98 outn mb yon vss sky130_fd_pr__nfet_01v8_lvt
+ ad=4.64 w=16 as=4.64 ps=32.58 l=0.5 pd=32.58 nf=1
X99 vtp ibias tp vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 l=20 nf=1 pd=1.42 w=0.42 ps=1.42 as=0.1218
X100 tn ibias vtn vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 w=0.42 ps=1.42 nf=1 l=20 ad=0.1218 as=0.1218
X101 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ l=12 nf=1 w=20 ps=40.58 ad=5.8 as=5.8 pd=40.58
X102 rr1 g mid mid sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 pd=1.42 as=0.1218 nf=1 ps=1.42 l=20 ad=0.1218
X103 vsp ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 nf=1 w=0.42 pd=1.42 l=20 as=0.1218 ad=0.1218
X104 sn inn un sn sky130_fd_pr__pfet_01v8_lvt
+ as=5.8 ps=40.58 pd=40.58 l=12 w=20 nf=1 ad=5.8
X105 vsp ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 w=0.42 l=20 ad=0.1218 pd=1.42 ps=1.42 as=0.1218
X106 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 pd=1.42 w=0.42 ps=1.42 ad=0.1218 l=20 nf=1
X107 outp ibias vsp vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 l=20 as=0.1218 ps=1.42 pd=1.42 nf=1 ad=0.1218
X108 vsp ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ps=1.42 l=20 nf=1 w=0.42 as=0.1218 ad=0.1218
X109 mid g rp1 mid sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 ad=0.1218 w=0.42 pd=1.42 nf=1 l=20 ps=1.42
X110 un inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ l=12 ad=5.8 pd=40.58 as=5.8 w=20 nf=1 ps=40.58
X111 yop ma outp vss sky130_fd_pr__nfet_01v8_lvt
+ pd=32.58 ad=4.64 l=0.5 ps=32.58 w=16 nf=1 as=4.64
X112 vss outn tn tn sky130_fd_pr__pfet_01v8_lvt
+ ad=4.64 w=16 nf=1 ps=32.58 l=4 pd=32.58 as=4.64
X113 ydn mb mb vss sky130_fd_pr__nfet_01v8_lvt
+ l=0.5 nf=1 pd=32.58 ps=32.58 ad=4.64 w=16 as=4.64
X114 ma band up vss sky130_fd_pr__nfet_01v8
+ nf=1 ad=0.29 l=1 w=1 pd=2.58 ps=2.58 as=0.29
X115 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 pd=1.42 ad=0.1218 as=0.1218 l=20 w=0.42 ps=1.42
X116 mid g rr2 mid sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 l=20 as=0.1218 nf=1 ad=0.1218 w=0.42 pd=1.42
X117 outn ibias vsn vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 as=0.1218 w=0.42 l=20 ad=0.1218 pd=1.42 ps=1.42
X118 outn mb yon vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 as=4.64 pd=32.58 ad=4.64 ps=32.58 nf=1 l=0.5
X119 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 as=0.1218 nf=1 l=20 pd=1.42 w=0.42 ad=0.1218
X120 vsp ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 l=20
X121 up bandb vss vss sky130_fd_pr__nfet_01v8
+ ps=2.58 w=1 ad=0.29 as=0.29 pd=2.58 nf=1 l=1
X122 un inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ ad=5.8 w=20 ps=40.58 nf=1 l=12 as=5.8 pd=40.58
X123 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 w=0.42 ps=1.42 pd=1.42 l=20 ad=0.1218 nf=1
X124 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 l=20 as=0.1218 ad=0.1218 ps=1.42 nf=1 w=0.42
X125 g fb vss vss sky130_fd_pr__nfet_01v8_lvt
+ ps=1.42 w=0.42 ad=0.1218 nf=1 l=16 as=0.1218 pd=1.42
X126 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 nf=1 pd=1.42 w=0.42 ad=0.1218 l=20 ps=1.42
X127 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 l=20 nf=1 ad=0.1218 pd=1.42 as=0.1218 w=0.42
X128 vss fb g vss sky130_fd_pr__nfet_01v8_lvt
+ ps=1.42 as=0.1218 pd=1.42 w=0.42 l=16 ad=0.1218 nf=1
X129 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 ps=1.42 l=20 pd=1.42 ad=0.1218 nf=1 as=0.1218
X130 up inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ad=5.8 as=5.8 pd=40.58 w=20 ps=40.58 l=12
X131 vss outn tn tn sky130_fd_pr__pfet_01v8_lvt
+ l=4 ps=32.58 w=16 pd=32.58 nf=1 as=4.64 ad=4.64
X132 sn g rn5 mid sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 ps=1.42 pd=1.42 as=0.1218 w=0.42 l=20 nf=1
X133 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 pd=1.42 as=0.1218 ad=0.1218 nf=1 l=20 w=0.42
X134 vss outn tn tn sky130_fd_pr__pfet_01v8_lvt
+ w=16 nf=1 pd=32.58 ad=4.64 as=4.64 l=4 ps=32.58
X135 vsn ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 ad=0.1218 nf=1 as=0.1218 pd=1.42 l=20 ps=1.42
X136 rn1 g sn mid sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 w=0.42 ps=1.42 as=0.1218 nf=1 ad=0.1218 l=20
X137 vtn ibias tn vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 w=0.42 nf=1 as=0.1218 ps=1.42 l=20 pd=1.42
X138 yop ma vss vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 ad=4.64 pd=32.58 l=16 as=4.64 ps=32.58 w=16
X139 ydn mb mb vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 nf=1 pd=32.58 l=0.5 ps=32.58 as=4.64 ad=4.64
X140 outn cmc ykn vss sky130_fd_pr__nfet_01v8_lvt
+ pd=2.58 ad=0.29 nf=1 l=0.5 w=1 as=0.29 ps=2.58
X141 tp outp vss tp sky130_fd_pr__pfet_01v8_lvt
+ ps=32.58 as=4.64 l=4 pd=32.58 ad=4.64 nf=1 w=16
X142 tp outp vss tp sky130_fd_pr__pfet_01v8_lvt
+ ps=32.58 l=4 as=4.64 w=16 nf=1 pd=32.58 ad=4.64
X143 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 as=0.1218 ps=1.42 w=0.42 pd=1.42 l=20 ad=0.1218
X144 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 ad=0.1218 ps=1.42 w=0.42 l=20 nf=1 pd=1.42
X145 ycd cmo vss vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 ps=1.42 pd=1.42 l=16 as=0.1218 ad=0.1218 w=0.42
X146 outn ibias vsn vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 ps=1.42 as=0.1218 nf=1 ad=0.1218 l=20 pd=1.42
X147 outn mb yon vss sky130_fd_pr__nfet_01v8_lvt
+ l=0.5 nf=1 ad=4.64 w=16 pd=32.58 ps=32.58 as=4.64
X148 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 as=0.1218 l=20 nf=1 pd=1.42 ad=0.1218 ps=1.42
X149 outp ibias vsp vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 as=0.1218 l=20 w=0.42 ps=1.42 pd=1.42 ad=0.1218
X150 vsp ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 w=0.42 nf=1 ps=1.42 l=20 as=0.1218 ad=0.1218
X151 vtn ibias tn vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 w=0.42 l=20 pd=1.42 ps=1.42 ad=0.1218 nf=1
X152 sp g rp1 mid sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 w=0.42 ps=1.42 ad=0.1218 l=20 pd=1.42 nf=1
X153 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 l=20 w=0.42 ad=0.1218 pd=1.42 nf=1 ps=1.42
X154 mb band un vss sky130_fd_pr__nfet_01v8
+ pd=2.58 w=1 as=0.29 nf=1 ad=0.29 ps=2.58 l=1
X155 tn vcm cmo tn sky130_fd_pr__pfet_01v8_lvt
+ ps=32.58 as=4.64 ad=4.64 l=4 pd=32.58 nf=1 w=16
X156 vss ma ydp vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 ps=32.58 w=16 pd=32.58 as=4.64 l=16 ad=4.64
X157 rn3 g sn mid sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 nf=1 ps=1.42 ad=0.1218 l=20 w=0.42 pd=1.42
X158 tp outp vss tp sky130_fd_pr__pfet_01v8_lvt
+ ps=32.58 ad=4.64 w=16 nf=1 as=4.64 l=4 pd=32.58
X159 yop ma vss vss sky130_fd_pr__nfet_01v8_lvt
+ l=16 ps=32.58 nf=1 as=4.64 ad=4.64 w=16 pd=32.58
X160 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 w=0.42 l=20 pd=1.42 nf=1 as=0.1218 ad=0.1218
X161 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 as=0.1218 pd=1.42 ps=1.42 w=0.42 l=20 ad=0.1218
X162 yop ma outp vss sky130_fd_pr__nfet_01v8_lvt
+ ad=4.64 w=16 ps=32.58 nf=1 as=4.64 pd=32.58 l=0.5
X163 vtp ibias tp vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 ad=0.1218 l=20 nf=1 ps=1.42 as=0.1218 pd=1.42
X164 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 w=0.42 pd=1.42 as=0.1218 ps=1.42 nf=1 l=20
X165 rn3 g mid mid sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 w=0.42 as=0.1218 pd=1.42 l=20 ps=1.42 nf=1
X166 vdd ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 pd=1.42 ad=0.1218 l=20 ps=1.42 as=0.1218 w=0.42
X167 rn2 g mid mid sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 pd=1.42 nf=1 as=0.1218 ps=1.42 l=20 ad=0.1218
X168 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 l=20 ps=1.42 nf=1 ad=0.1218 pd=1.42 w=0.42
X169 outn ibias vsn vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 nf=1 ad=0.1218 pd=1.42 ps=1.42 as=0.1218 l=20
X170 itune g rr1 mid sky130_fd_pr__pfet_01v8_lvt
+ l=20 w=0.42 ad=0.1218 pd=1.42 ps=1.42 nf=1 as=0.1218
X171 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 l=20 pd=1.42 nf=1 ad=0.1218 ps=1.42 as=0.1218
X172 ydp ma ma vss sky130_fd_pr__nfet_01v8_lvt
+ w=16 l=0.5 ps=32.58 nf=1 ad=4.64 pd=32.58 as=4.64
X173 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ps=1.42 l=20 w=0.42 ad=0.1218 nf=1 as=0.1218
X174 vss outn tn tn sky130_fd_pr__pfet_01v8_lvt
+ pd=32.58 ps=32.58 l=4 nf=1 as=4.64 w=16 ad=4.64
X175 rn6 g sn mid sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 ad=0.1218 as=0.1218 l=20 pd=1.42 nf=1 ps=1.42
X176 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 as=0.1218 l=20 nf=1 w=0.42 ad=0.1218 pd=1.42
X177 ydp ma vss vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 l=16 ad=4.64 as=4.64 w=16 pd=32.58 ps=32.58
X178 vsp ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 l=20 as=0.1218 ad=0.1218 pd=1.42 ps=1.42 nf=1
X179 un inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ ad=5.8 w=20 pd=40.58 ps=40.58 nf=1 as=5.8 l=12
X180 sn inn un sn sky130_fd_pr__pfet_01v8_lvt
+ pd=40.58 ps=40.58 w=20 l=12 ad=5.8 nf=1 as=5.8
X181 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 pd=1.42 ad=0.1218 as=0.1218 w=0.42 l=20 nf=1
X182 yon mb vss vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 as=4.64 pd=32.58 ps=32.58 ad=4.64 w=16 l=16
X183 vss ma yop vss sky130_fd_pr__nfet_01v8_lvt
+ as=4.64 w=16 ad=4.64 l=16 ps=32.58 pd=32.58 nf=1
X184 tp outp vss tp sky130_fd_pr__pfet_01v8_lvt
+ nf=1 as=4.64 l=4 ad=4.64 pd=32.58 ps=32.58 w=16
X185 ma ma ydp vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 pd=32.58 ad=4.64 as=4.64 w=16 l=0.5 nf=1
X186 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ps=1.42 as=0.1218 l=20 w=0.42 nf=1 ad=0.1218
X187 tn ibias vtn vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 nf=1 pd=1.42 l=20 as=0.1218 ad=0.1218 w=0.42
X188 rp4 g mid mid sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 pd=1.42 as=0.1218 ad=0.1218 l=20 nf=1 ps=1.42
X189 vdd bandb vsp vdd sky130_fd_pr__pfet_01v8
+ as=2.32 pd=16.58 nf=1 ad=2.32 l=0.5 w=8 ps=16.58
X190 un inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ ad=5.8 ps=40.58 l=12 w=20 as=5.8 pd=40.58 nf=1
X191 vss outp tp tp sky130_fd_pr__pfet_01v8_lvt
+ l=4 w=16 nf=1 ad=4.64 pd=32.58 as=4.64 ps=32.58
X192 ykp cmc vss vss sky130_fd_pr__nfet_01v8_lvt
+ ad=0.1218 w=0.42 l=16 ps=1.42 nf=1 pd=1.42 as=0.1218
X193 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 pd=1.42 nf=1 as=0.1218 w=0.42 ps=1.42 l=20
X194 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 as=0.1218 pd=1.42 nf=1 l=20 ad=0.1218 w=0.42
X195 mb mb ydn vss sky130_fd_pr__nfet_01v8_lvt
+ as=4.64 ad=4.64 nf=1 pd=32.58 w=16 ps=32.58 l=0.5
X196 outp ibias vsp vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ad=0.1218 ps=1.42 as=0.1218 nf=1 w=0.42 l=20
X197 mid g rr3 mid sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 l=20 ps=1.42 nf=1 ad=0.1218 pd=1.42 as=0.1218
X198 vdd ibias tn vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 l=20 ps=1.42 as=0.1218 ad=0.1218 w=0.42 pd=1.42
X199 un inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ w=20 l=12 nf=1 ps=40.58 pd=40.58 ad=5.8 as=5.8
X200 vss fb fb vss sky130_fd_pr__nfet_01v8_lvt
+ w=0.42 as=0.1218 pd=1.42 l=16 ad=0.1218 ps=1.42 nf=1
X201 ma band cn vss sky130_fd_pr__nfet_01v8
+ ps=2.58 pd=2.58 ad=0.29 as=0.29 nf=1 l=1 w=1
X202 tp ibias vtp vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 as=0.1218 pd=1.42 l=20 nf=1 ps=1.42 ad=0.1218
X203 vss mb yon vss sky130_fd_pr__nfet_01v8_lvt
+ pd=32.58 nf=1 ps=32.58 l=16 w=16 as=4.64 ad=4.64
X204 vdd ibias tp vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 ad=0.1218 as=0.1218 w=0.42 pd=1.42 l=20 ps=1.42
X205 rp6 g sp mid sky130_fd_pr__pfet_01v8_lvt
+ nf=1 pd=1.42 ps=1.42 l=20 as=0.1218 ad=0.1218 w=0.42
X206 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 as=0.1218 ps=1.42 nf=1 pd=1.42 w=0.42 ad=0.1218
X207 vdd ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 pd=1.42 l=20 nf=1 ps=1.42 ad=0.1218 as=0.1218
X208 cn bandb vss vss sky130_fd_pr__nfet_01v8
+ pd=2.58 ps=2.58 w=1 l=1 ad=0.29 nf=1 as=0.29
X209 vss fb g vss sky130_fd_pr__nfet_01v8_lvt
+ w=0.42 l=16 pd=1.42 as=0.1218 ps=1.42 nf=1 ad=0.1218
X210 vss outn tn tn sky130_fd_pr__pfet_01v8_lvt
+ ps=32.58 pd=32.58 w=16 as=4.64 nf=1 ad=4.64 l=4
X211 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 w=0.42 as=0.1218 ps=1.42 pd=1.42 l=20 nf=1
X212 yop ma vss vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 w=16 as=4.64 l=16 nf=1 pd=32.58 ad=4.64
X213 vdd ibias tn vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 nf=1 as=0.1218 pd=1.42 ps=1.42 ad=0.1218 w=0.42
X214 outn ibias vsn vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 l=20 ps=1.42 nf=1 ad=0.1218 as=0.1218 pd=1.42
X215 g itune vdd vss sky130_fd_pr__nfet_01v8_lvt
+ ps=32.58 nf=1 as=4.64 ad=4.64 pd=32.58 w=16 l=1
X216 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 pd=1.42 as=0.1218 w=0.42 l=20 ad=0.1218 nf=1
X217 yon mb vss vss sky130_fd_pr__nfet_01v8_lvt
+ as=4.64 nf=1 w=16 ad=4.64 pd=32.58 l=16 ps=32.58
X218 cp band mb vss sky130_fd_pr__nfet_01v8
+ ad=0.29 ps=2.58 nf=1 pd=2.58 l=1 w=1 as=0.29
X219 vdd ibias ibias vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 as=0.1218 pd=1.42 nf=1 w=0.42 l=20 ad=0.1218
X220 vdd ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 ps=1.42 ad=0.1218 nf=1 w=0.42 as=0.1218 pd=1.42
X221 cp bandb vss vss sky130_fd_pr__nfet_01v8
+ nf=1 pd=2.58 l=1 ps=2.58 as=0.29 ad=0.29 w=1
X222 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ nf=1 w=0.42 l=20 pd=1.42 ad=0.1218 ps=1.42 as=0.1218
X223 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 ad=0.1218 w=0.42 as=0.1218 pd=1.42 ps=1.42 nf=1
X224 cmo cmo ycd vss sky130_fd_pr__nfet_01v8_lvt
+ as=0.29 ps=2.58 w=1 nf=1 pd=2.58 l=0.5 ad=0.29
X225 rp2 g mid mid sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 l=20 pd=1.42 w=0.42 nf=1 ad=0.1218 ps=1.42
X226 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 pd=1.42 w=0.42 as=0.1218 ps=1.42 nf=1 l=20
X227 outp ibias vsp vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 ad=0.1218 pd=1.42 w=0.42 as=0.1218 ps=1.42 nf=1
X228 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 pd=1.42 ad=0.1218 l=20 as=0.1218 ps=1.42 nf=1
X229 vdd ibias tp vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 ad=0.1218 nf=1 ps=1.42 l=20 w=0.42 pd=1.42
X230 vsn ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 pd=1.42 as=0.1218 l=20 nf=1 w=0.42 ad=0.1218
X231 vdd bandb vtn vdd sky130_fd_pr__pfet_01v8
+ ad=2.32 nf=1 l=0.5 w=8 pd=16.58 as=2.32 ps=16.58
X232 vss fb g vss sky130_fd_pr__nfet_01v8_lvt
+ ad=0.1218 l=16 pd=1.42 ps=1.42 as=0.1218 w=0.42 nf=1
X233 outn mb yon vss sky130_fd_pr__nfet_01v8_lvt
+ l=0.5 w=16 as=4.64 pd=32.58 ps=32.58 nf=1 ad=4.64
X234 vdd ibias ibias vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 ps=1.42 ad=0.1218 l=20 nf=1 as=0.1218 w=0.42
X235 vsn ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ l=20 pd=1.42 w=0.42 as=0.1218 nf=1 ad=0.1218 ps=1.42
X236 vsn ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 w=0.42 ad=0.1218 l=20 nf=1 as=0.1218 pd=1.42
X237 vsp ibias outp vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 as=0.1218 w=0.42 nf=1 l=20 pd=1.42 ps=1.42
X238 g fb vss vss sky130_fd_pr__nfet_01v8_lvt
+ ad=0.1218 nf=1 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=16
X239 rn5 g mid mid sky130_fd_pr__pfet_01v8_lvt
+ nf=1 as=0.1218 ad=0.1218 w=0.42 pd=1.42 ps=1.42 l=20
X240 vss outp tp tp sky130_fd_pr__pfet_01v8_lvt
+ l=4 nf=1 ad=4.64 as=4.64 pd=32.58 w=16 ps=32.58
X241 tn ibias vtn vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=1.42 l=20 ad=0.1218 w=0.42 ps=1.42 as=0.1218 nf=1
X242 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ w=0.42 pd=1.42 as=0.1218 l=20 ps=1.42 ad=0.1218 nf=1
X243 ydp ma ma vss sky130_fd_pr__nfet_01v8_lvt
+ as=4.64 w=16 nf=1 l=0.5 pd=32.58 ps=32.58 ad=4.64
X244 vdd ibias sp vdd sky130_fd_pr__pfet_01v8_lvt
+ as=0.1218 l=20 ad=0.1218 w=0.42 pd=1.42 ps=1.42 nf=1
X245 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 pd=1.42 l=20 as=0.1218 w=0.42 ps=1.42 nf=1
X246 vss cmc ykn vss sky130_fd_pr__nfet_01v8_lvt
+ pd=1.42 ad=0.1218 as=0.1218 ps=1.42 nf=1 w=0.42 l=16
X247 mid g rn4 mid sky130_fd_pr__pfet_01v8_lvt
+ ad=0.1218 pd=1.42 as=0.1218 w=0.42 l=20 nf=1 ps=1.42
X248 ydn mb mb vss sky130_fd_pr__nfet_01v8_lvt
+ pd=32.58 ad=4.64 nf=1 as=4.64 w=16 l=0.5 ps=32.58
X249 vdd itune vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ pd=40.58 nf=1 ps=40.58 l=12 w=20 ad=5.8 as=5.8
X250 g fb vss vss sky130_fd_pr__nfet_01v8_lvt
+ w=0.42 ps=1.42 ad=0.1218 nf=1 pd=1.42 l=16 as=0.1218
X251 vsn ibias outn vdd sky130_fd_pr__pfet_01v8_lvt
+ ps=1.42 as=0.1218 w=0.42 nf=1 ad=0.1218 l=20 pd=1.42
X252 ma ma ydp vss sky130_fd_pr__nfet_01v8_lvt
+ nf=1 ps=32.58 ad=4.64 l=0.5 as=4.64 w=16 pd=32.58
X253 sp inp ma sp sky130_fd_pr__pfet_01v8_lvt
+ pd=40.58 nf=1 ad=5.8 ps=40.58 as=5.8 w=20 l=12
X254 vss inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ ad=5.8 ps=40.58 pd=40.58 nf=1 l=12 as=5.8 w=20
X255 up inp sp sp sky130_fd_pr__pfet_01v8_lvt
+ l=12 pd=40.58 ps=40.58 as=5.8 w=20 nf=1 ad=5.8
X256 mb inn sn sn sky130_fd_pr__pfet_01v8_lvt
+ nf=1 w=20 pd=40.58 ps=40.58 ad=5.8 l=12 as=5.8
X257 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
X258 sp inp sp sp sky130_fd_pr__pfet_01v8_lvt w=1 l=1
X259 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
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
