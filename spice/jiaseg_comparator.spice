.subckt jiaseg_comparator vdd vddd vss inp inn clk en out

* CLOCK GATING
xpclkb1 clkb clk vdd vdd sg13_hv_pmos w=2u l=0.45u        ; nand pull-up
xpclkb2 clkb en vdd vdd sg13_hv_pmos w=2u l=0.45u         ; nand pull-up
xnclkb1 clkb clk stack vss sg13_hv_nmos w=2u l=0.45u      ; series pair, doubled
xnclkb2 stack en vss vss sg13_hv_nmos w=2u l=0.45u        ; series pair, doubled
xpstrobe strobe clkb vdd vdd sg13_hv_pmos w=8u l=0.45u ng=2   ; tail and four precharge gates
xnstrobe strobe clkb vss vss sg13_hv_nmos w=4u l=0.45u        ; tail and four precharge gates
xpenb enb en vdd vdd sg13_hv_pmos w=1u l=0.45u            ; latch clear only
xnenb enb en vss vss sg13_hv_nmos w=0.5u l=0.45u          ; latch clear only

* STRONGARM
* The tail is long and narrow on purpose. A strong tail drops the pair drains into
* triode before the latch engages and triples the latch share of the offset.
xtail tail strobe vss vss sg13_hv_nmos w=1u l=2u                   ; current limit, keeps the pair saturated
xinp drainp inp tail vss sg13_hv_nmos w=24u l=1u ng=4              ; 24 um2 for offset
xinn drainn inn tail vss sg13_hv_nmos w=24u l=1u ng=4              ; 24 um2 for offset
xnregenn regenn regenp drainp vss sg13_hv_nmos w=16u l=1u ng=4     ; 16 um2 for offset
xnregenp regenp regenn drainn vss sg13_hv_nmos w=16u l=1u ng=4     ; 16 um2 for offset
xpregenn regenn regenp vdd vdd sg13_hv_pmos w=8u l=1u ng=2         ; 8 um2 for offset
xpregenp regenp regenn vdd vdd sg13_hv_pmos w=8u l=1u ng=2         ; 8 um2 for offset
xprechn regenn strobe vdd vdd sg13_hv_pmos w=2u l=0.45u            ; latch node reset
xprechp regenp strobe vdd vdd sg13_hv_pmos w=2u l=0.45u            ; latch node reset
xprechdn drainp strobe vdd vdd sg13_hv_pmos w=1u l=0.45u           ; clears the pair drains between strobes
xprechdp drainn strobe vdd vdd sg13_hv_pmos w=1u l=0.45u           ; clears the pair drains between strobes

* DECISION BUFFERS
* The pull-down is four times the pull-up so the threshold sits low and a buffer
* fires only after the latch has regenerated, not on the common-mode dip.
xpdecp decisionp regenn vdd vdd sg13_hv_pmos w=0.5u l=0.45u   ; weak, low threshold
xndecp decisionp regenn vss vss sg13_hv_nmos w=2u l=0.45u     ; strong, low threshold
xpdecn decisionn regenp vdd vdd sg13_hv_pmos w=0.5u l=0.45u   ; weak, low threshold
xndecn decisionn regenp vss vss sg13_hv_nmos w=2u l=0.45u     ; strong, low threshold

* SR LATCH
* held = nor(decisionn, heldb, enb), so en low clears the decision.
xpheld1 held1 decisionn vdd vdd sg13_hv_pmos w=3u l=0.45u    ; three in series
xpheld2 held2 heldb held1 vdd sg13_hv_pmos w=3u l=0.45u      ; three in series
xpheld3 held enb held2 vdd sg13_hv_pmos w=3u l=0.45u         ; three in series
xnheld1 held decisionn vss vss sg13_hv_nmos w=1u l=0.45u     ; nor pull-down
xnheld2 held heldb vss vss sg13_hv_nmos w=1u l=0.45u         ; nor pull-down
xnheld3 held enb vss vss sg13_hv_nmos w=1u l=0.45u           ; nor pull-down
xpheldb1 heldb1 decisionp vdd vdd sg13_hv_pmos w=2u l=0.45u  ; two in series
xpheldb2 heldb held heldb1 vdd sg13_hv_pmos w=2u l=0.45u     ; two in series
xnheldb1 heldb decisionp vss vss sg13_hv_nmos w=1u l=0.45u   ; nor pull-down
xnheldb2 heldb held vss vss sg13_hv_nmos w=1u l=0.45u        ; nor pull-down

* OUTPUT ON VDDD
xpout out heldb vddd vddd sg13_hv_pmos w=4u l=0.45u   ; gate drive is only vddd
xnout out heldb vss vss sg13_hv_nmos w=1u l=0.45u     ; one logic input

* WIRE ESTIMATES
xwstrobe strobe vss cparasitic c=5f    ; wire estimate, strobe to five gates
xwregenn regenn vss cparasitic c=2f    ; wire estimate
xwregenp regenp vss cparasitic c=2f    ; wire estimate
xwout out vss cparasitic c=5f          ; wire estimate, route to the logic

.ends jiaseg_comparator
