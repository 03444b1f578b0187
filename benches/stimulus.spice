* ==============================================================================
* stimulus.spice  supply, clock, reference and ADC timing sources
* ==============================================================================
* Included by every whole-filter bench after the device under test. The
* filter's own supply source is the bench's.

.param period = {1 / fclk}
.param half   = {period / 2}

vground vss 0 0

* clock, 2 ns edges, p1 follows the high half
vclock clksrc vss pulse(0 {vdd} 0 2n 2n {half - 2n} {period})
rclock clksrc clk 50

* reference current into the chip, from its own supply, with the output
* resistance and pin capacitance of a real current reference
vbench benchsupply 0 {vdd}
ireference benchsupply iref {iref}
rreference benchsupply iref 100meg
creference iref vss 2p

* ADC timing from the clock edges. The reset rises as the clock falls, once
* tracking has ended, and falls as the clock rises, 13 ns before tracking
* starts, so that its edges add no breakpoints of their own.
vtrack  track  vss pulse(0 {vdd} 15n 2n 2n {half - 19n} {period})
vtrackb trackb vss pulse({vdd} 0 15n 2n 2n {half - 19n} {period})
vreset  reset  vss pulse(0 {vdd} {half} 2n 2n {half - 2n} {period})
vresetb resetb vss pulse({vdd} 0 {half} 2n 2n {half - 2n} {period})
vref    vref   vss {vdd / 2}
xadc vdd vss outp outn vref track trackb reset resetb adc_load
