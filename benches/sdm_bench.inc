* ----------------------------------------------------------------------------------------------
* sdm_bench.inc  the whole sdm with its bench sources
* ----------------------------------------------------------------------------------------------
.param thigh = {tclk/2}
.param tper  = {tclk}
.include cells/integ1.spice
.include cells/integ2.spice
.include cells/sdm.spice
.include benches/sources.inc
XDUT vdda 0 vddd 0 vinp vinn vrefp vrefn vcmi vcmo ibias clk lp pd tri bit bitb zero vddt1 vddt2
+ sdm
CBIT  bit  0 20f
CBITB bitb 0 20f

* forced time points
* Breakpoints every 0.2 ns from 1 to 7.4 ns after each rising CLK edge, where P1 rises and the
* quantizer regenerates. Without them the default time-step control stepped over the latch and
* gave wrong decisions at up to 54 mV; with them trtol stays at its default.
VF0 f0 0 pulse(0 1 1.0n 200p 200p 200p {tclk})
VF1 f1 0 pulse(0 1 1.8n 200p 200p 200p {tclk})
VF2 f2 0 pulse(0 1 2.6n 200p 200p 200p {tclk})
VF3 f3 0 pulse(0 1 3.4n 200p 200p 200p {tclk})
VF4 f4 0 pulse(0 1 4.2n 200p 200p 200p {tclk})
VF5 f5 0 pulse(0 1 5.0n 200p 200p 200p {tclk})
VF6 f6 0 pulse(0 1 5.8n 200p 200p 200p {tclk})
VF7 f7 0 pulse(0 1 6.6n 200p 200p 200p {tclk})
RF0 f0 0 1meg
RF1 f1 0 1meg
RF2 f2 0 1meg
RF3 f3 0 1meg
RF4 f4 0 1meg
RF5 f5 0 1meg
RF6 f6 0 1meg
RF7 f7 0 1meg
