* KHUB4 common-mode loop gain of both stages in both bands, by voltage and current injection
* Each stage's node 1 carries the loops of gm1, gm2 and gm4, which are broken together and
* driven from one source, because one of them broken alone returns L/(1+2L). Neither side
* of a cmo/cmc join is a low impedance, so each join has a series voltage source and a
* shunt current source, and T = (Tv Ti - 1) / (Tv + Ti + 2) from the two runs.
.include cells/khub4_stage.spice
.include benches/surroundings.spice

* KLU takes about a third less time than the default solver on this netlist, with the
* same operating point and AC response to 1 ppm. No .noise runs here, which KLU breaks.
.option klu

Vsupply vdd 0 {vdd}
Iref vdd iref 20n
Vdin din 0 dc 0
Vband band 0 {vdd}

* Starting guess for the sixteen operating points, as in fixture4.spice: without it each
* goes through gmin stepping. The solution is still ngspice's own.
.nodeset v(xbias.ref)=0.64 v(xbias.sum)=0.66 v(iref)=0.56
.nodeset v(n1ap)=0.5 v(n1an)=0.5 v(ap)=0.5 v(an)=0.5 v(n1bp)=0.5 v(n1bn)=0.5 v(outp)=0.5 v(outn)=0.5
.nodeset v(ibias1)=0.57 v(ibias2)=0.57 v(ibias3)=0.57 v(ibias4)=0.57
.nodeset v(ibias5)=0.57 v(ibias6)=0.57 v(ibias7)=0.57 v(ibias8)=0.57
.nodeset v(itune1)=0.5 v(itune2)=0.5 v(itune3)=0.5 v(itune4)=0.5
.nodeset v(itune5)=0.5 v(itune6)=0.5 v(itune7)=0.5 v(itune8)=0.5
.nodeset v(cmoa1)=0.48 v(cmoa2)=0.48 v(cmoa3)=0.48 v(cmoa4)=0.48
.nodeset v(cmob1)=0.48 v(cmob2)=0.48 v(cmob3)=0.48 v(cmob4)=0.48

Xbias vdd 0 iref trim0 trim1 trim2 ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 ibias8
+ itune1 itune2 itune3 itune4 itune5 itune6 itune7 itune8 khub4_bias

* stage A, then stage B on its outputs, as in khub4
XstageA vdd 0 inp inn n1ap n1an ap an vcm band ibias1 ibias2 ibias3 ibias4
+ itune1 itune2 itune3 itune4 cmoa1 cmca1 cmoa2 cmca2 cmoa3 cmca3 cmoa4 cmca4 khub4_stage_open
XcapA n1ap n1an ap an 0 khub4_cap_a
XstageB vdd 0 ap an n1bp n1bn outp outn vcm band ibias5 ibias6 ibias7 ibias8
+ itune5 itune6 itune7 itune8 cmob1 cmcb1 cmob2 cmcb2 cmob3 cmcb3 cmob4 cmcb4 khub4_stage_open
XcapB n1bp n1bn outp outn 0 khub4_cap_b

* stage A joins, node 1 (cells 1, 2, 4) and output (cell 3)
Vba1 cmca1 cmoa1 dc 0 ac 0
Vba2 cmca2 cmoa2 dc 0 ac 0
Vba4 cmca4 cmoa4 dc 0 ac 0
Vba3 cmca3 cmoa3 dc 0 ac 0
Isa1 0 cmca1 dc 0 ac 0
Isa2 0 cmca2 dc 0 ac 0
Isa4 0 cmca4 dc 0 ac 0
Isa3 0 cmca3 dc 0 ac 0

* stage B joins
Vbb1 cmcb1 cmob1 dc 0 ac 0
Vbb2 cmcb2 cmob2 dc 0 ac 0
Vbb4 cmcb4 cmob4 dc 0 ac 0
Vbb3 cmcb3 cmob3 dc 0 ac 0
Isb1 0 cmcb1 dc 0 ac 0
Isb2 0 cmcb2 dc 0 ac 0
Isb4 0 cmcb4 dc 0 ac 0
Isb3 0 cmcb3 dc 0 ac 0

* Each loop goes to its own record, cmloop4_STAGE_LOOP_bandBAND.txt, for post.py cmloop4.
* Only the joins of the loop under test carry an AC source at a time.
.control
set sweep = ( dec 10 1 1meg )
set wr_singlescale
set wr_vecnames

foreach band 1 0
  if $band = 0
    alter Vband dc = 0
  end
  foreach stage a b

    * node 1, voltage then current
    alter vb{$stage}1 acmag = 1
    alter vb{$stage}2 acmag = 1
    alter vb{$stage}4 acmag = 1
    ac $sweep
    let tv = -v(cmo{$stage}1)/v(cmc{$stage}1)
    set voltage = $curplot
    alter vb{$stage}1 acmag = 0
    alter vb{$stage}2 acmag = 0
    alter vb{$stage}4 acmag = 0
    alter is{$stage}1 acmag = 1
    alter is{$stage}2 acmag = 1
    alter is{$stage}4 acmag = 1
    ac $sweep
    let ix = i(vb{$stage}1)
    let ti = ix/(1 - ix)
    let {$stage}_node1 = ({$voltage}.tv*ti - 1)/({$voltage}.tv + ti + 2)
    wrdata cmloop4_{$stage}_node1_band{$band}.txt {$stage}_node1
    alter is{$stage}1 acmag = 0
    alter is{$stage}2 acmag = 0
    alter is{$stage}4 acmag = 0

    * output, voltage then current
    alter vb{$stage}3 acmag = 1
    ac $sweep
    let tv = -v(cmo{$stage}3)/v(cmc{$stage}3)
    set voltage = $curplot
    alter vb{$stage}3 acmag = 0
    alter is{$stage}3 acmag = 1
    ac $sweep
    let ix = i(vb{$stage}3)
    let ti = ix/(1 - ix)
    let {$stage}_out = ({$voltage}.tv*ti - 1)/({$voltage}.tv + ti + 2)
    wrdata cmloop4_{$stage}_out_band{$band}.txt {$stage}_out
    alter is{$stage}3 acmag = 0
  end
end
.endc
.end
