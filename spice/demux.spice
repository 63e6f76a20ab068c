* demux
*-------------------------------------------------------------------------------
* demux.spice  static capture and 1:4 demultiplexer with word clock
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* static flop, rising edge of clock
*-------------------------------------------------------------------------------
* Every node is driven at every instant. Each latch node carries a weak keeper
* that its pass gate overrides, so no keeper leaves a light node of its own.
.subckt demux_flop d clock clockbar q vdd vss

* master, open while clock is low
xmasterpassn master     clockbar d         vss sg13_lv_nmos w=0.5u l=0.13u  ; writes master within 100 ps
xmasterpassp master     clock    d         vdd sg13_lv_pmos w=0.5u l=0.13u
xmasterp     masterbar  master   vdd       vdd sg13_lv_pmos w=1.2u l=0.13u  ; 3 fF on master against the pass gate charge
xmastern     masterbar  master   vss       vss sg13_lv_nmos w=0.6u l=0.13u
xmasterkeepp master     masterbar vdd      vdd sg13_lv_pmos w=0.15u l=0.7u  ; a seventh of the pass gate and its driver
xmasterkeepn master     masterbar vss      vss sg13_lv_nmos w=0.15u l=0.7u

* slave, open while clock is high
xslavepassn  slave      clock    masterbar vss sg13_lv_nmos w=0.5u l=0.13u
xslavepassp  slave      clockbar masterbar vdd sg13_lv_pmos w=0.5u l=0.13u
xslavekeepp  slave      q        vdd       vdd sg13_lv_pmos w=0.15u l=0.7u
xslavekeepn  slave      q        vss       vss sg13_lv_nmos w=0.15u l=0.7u

* output
xoutputp     q          slave    vdd       vdd sg13_lv_pmos w=2u   l=0.13u  ; 5 fF on slave
xoutputn     q          slave    vss       vss sg13_lv_nmos w=1u   l=0.13u
.ends demux_flop

*-------------------------------------------------------------------------------
* word flop, takes d on an edge with load high and keeps q otherwise
*-------------------------------------------------------------------------------
* The select drives the flop through an inverter. Straight into the flop's
* pass gate, the light select node took the flop's clock charge and rose
* 80 mV above vdd at fast_cold.
.subckt demux_hold d load loadbar clock clockbar q vdd vss

* input select
xnewn        selected    load     d        vss sg13_lv_nmos w=0.3u l=0.13u
xnewp        selected    loadbar  d        vdd sg13_lv_pmos w=0.3u l=0.13u
xkeepn       selected    loadbar  q        vss sg13_lv_nmos w=0.3u l=0.13u
xkeepp       selected    load     q        vdd sg13_lv_pmos w=0.3u l=0.13u
xselectp     selectedbar selected vdd      vdd sg13_lv_pmos w=1u   l=0.13u
xselectn     selectedbar selected vss      vss sg13_lv_nmos w=0.5u l=0.13u

xflop        selectedbar clock clockbar word vdd vss demux_flop

* output
xoutputp     q           word     vdd      vdd sg13_lv_pmos w=2u   l=0.13u  ; 25 fF pin and wire in 50 ps
xoutputn     q           word     vss      vss sg13_lv_nmos w=1u   l=0.13u
.ends demux_hold

*-------------------------------------------------------------------------------
* slice, three shift flops and a four-bit word
*-------------------------------------------------------------------------------
.subckt demux_slice d ck ckbar load q0 q1 q2 q3 capture capturebar en vdd vss

* gated capture clock
* Each clock phase comes from its own converter through a pass gate, which
* passes ck or ckbar while en is high and parks it otherwise. A NAND's stack
* node floated with en low and put 1.43 V across its ck device, and an
* inverter driven by the other inverter overshot by 65 mV at fast_cold.
xenbarp      enbar      en         vdd   vdd sg13_lv_pmos w=1u   l=0.13u  ; holds the pass gates against their kick
xenbarn      enbar      en         vss   vss sg13_lv_nmos w=1u   l=0.13u
xgaten       gated      en         ck    vss sg13_lv_nmos w=0.6u l=0.13u  ; light load on the converter
xgatep       gated      enbar      ck    vdd sg13_lv_pmos w=0.6u l=0.13u
xidlen       gated      enbar      vss   vss sg13_lv_nmos w=0.3u l=0.13u
xgatebarn    gatedbar   en         ckbar vss sg13_lv_nmos w=0.6u l=0.13u
xgatebarp    gatedbar   enbar      ckbar vdd sg13_lv_pmos w=0.6u l=0.13u
xidlebarp    gatedbar   en         vdd   vdd sg13_lv_pmos w=0.3u l=0.13u
xcapturebarp capturebar gated      vdd   vdd sg13_lv_pmos w=1.2u l=0.13u  ; eight flops, 60 ps edges to spare the latch nodes
xcapturebarn capturebar gated      vss   vss sg13_lv_nmos w=0.6u l=0.13u
xcapturep    capture    gatedbar   vdd   vdd sg13_lv_pmos w=1.2u l=0.13u
xcapturen    capture    gatedbar   vss   vss sg13_lv_nmos w=0.6u l=0.13u

* word select
xloadbarp    loadbar    load    vdd   vdd sg13_lv_pmos w=1u   l=0.13u  ; four selects
xloadbarn    loadbar    load    vss   vss sg13_lv_nmos w=0.5u l=0.13u

* shift
xshift0      d     capture capturebar bit0 vdd vss demux_flop
xshift1      bit0  capture capturebar bit1 vdd vss demux_flop
xshift2      bit1  capture capturebar bit2 vdd vss demux_flop

* word, oldest bit in q0
xword3       d     load loadbar capture capturebar q3 vdd vss demux_hold
xword2       bit0  load loadbar capture capturebar q2 vdd vss demux_hold
xword1       bit1  load loadbar capture capturebar q1 vdd vss demux_hold
xword0       bit2  load loadbar capture capturebar q0 vdd vss demux_hold
.ends demux_slice

*-------------------------------------------------------------------------------
* demultiplexer
*-------------------------------------------------------------------------------
.subckt demux d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ clk312 en vdd vss

* divider clock
* Neither en nor any other signal gates this clock, so the word clock keeps
* running while the capture clocks are stopped in idle.
xdividerinp  dividerin  ck1        vdd vdd sg13_lv_pmos w=0.4u l=0.13u  ; two stages behind ck1, as capture
xdividerinn  dividerin  ck1        vss vss sg13_lv_nmos w=0.2u l=0.13u
xdividerp    divider    dividerin  vdd vdd sg13_lv_pmos w=0.8u l=0.13u  ; five flops at a fanout of three, slow edges
xdividern    divider    dividerin  vss vss sg13_lv_nmos w=0.4u l=0.13u
xdividerbarp dividerbar divider    vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdividerbarn dividerbar divider    vss vss sg13_lv_nmos w=0.3u l=0.13u

* divide by four
xjohnsonx    jybar divider dividerbar jx vdd vss demux_flop
xjohnsony    jx    divider dividerbar jy vdd vss demux_flop
xjybarp      jybar jy vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xjybarn      jybar jy vss vss sg13_lv_nmos w=0.3u l=0.13u

* word load, one period in four
* The eight slices must load in one period, in the order 0 to 7 from 700 to
* 1400 ps after ck1, so that q0 to q31 hold consecutive bits. The decode is
* registered on the divider clock and passes jx while jy is low, which leaves
* no stack node to float. Slices 0 and 1 take it directly.
xnextn       nextbar  jybar jx   vss sg13_lv_nmos w=0.5u l=0.13u
xnextp       nextbar  jy    jx   vdd sg13_lv_pmos w=0.5u l=0.13u
xnextup      nextbar  jybar vdd  vdd sg13_lv_pmos w=0.5u l=0.13u
xnextloadp   nextload nextbar vdd vdd sg13_lv_pmos w=1u   l=0.13u
xnextloadn   nextload nextbar vss vss sg13_lv_nmos w=0.5u l=0.13u
xloadearly   nextload divider dividerbar loadearly vdd vss demux_flop

* Slices 2 to 5 capture 100 to 400 ps after ck1, too soon after the early load
* moves, so they take a copy retimed on slice 5's capture clock. Slices 6 and 7
* take the early load one divider period later.
xloadlate    loadearly capture5 capturebar5 loadlate vdd vss demux_flop
xloadlast    loadearly divider dividerbar loadlast vdd vss demux_flop

* slices
xslice0      d0 ck0 ck4 loadearly q0 q8  q16 q24 capture0 capturebar0 en vdd vss demux_slice
xslice1      d1 ck1 ck5 loadearly q1 q9  q17 q25 capture1 capturebar1 en vdd vss demux_slice
xslice2      d2 ck2 ck6 loadlate  q2 q10 q18 q26 capture2 capturebar2 en vdd vss demux_slice
xslice3      d3 ck3 ck7 loadlate  q3 q11 q19 q27 capture3 capturebar3 en vdd vss demux_slice
xslice4      d4 ck4 ck0 loadlate  q4 q12 q20 q28 capture4 capturebar4 en vdd vss demux_slice
xslice5      d5 ck5 ck1 loadlate  q5 q13 q21 q29 capture5 capturebar5 en vdd vss demux_slice
xslice6      d6 ck6 ck2 loadlast  q6 q14 q22 q30 capture6 capturebar6 en vdd vss demux_slice
xslice7      d7 ck7 ck3 loadlast  q7 q15 q23 q31 capture7 capturebar7 en vdd vss demux_slice

* word clock
* The word changes from 0.8 to 1.6 ns after the early load rises. jy falls
* 2.4 ns after it, and a flop on the falling divider clock delays that by
* 0.4 ns, so clk312 rises about 1.4 ns after the last word bit moves and
* 1.1 ns before the next.
xwordflop    jy dividerbar divider wordbar vdd vss demux_flop
xwordp       clk312 wordbar vdd vdd sg13_lv_pmos w=2u l=0.13u  ; 25 fF of pin and wire, and the interpolator
xwordn       clk312 wordbar vss vss sg13_lv_nmos w=1u l=0.13u
.ends demux
