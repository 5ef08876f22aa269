* ============================================================================
* converter.inc
* Converter, sine and clock sources and correction logic
* ============================================================================

* ----------------------------------------------------------------------------
* Input and clock through 50 ohm
* ----------------------------------------------------------------------------

vsrcp    srcp    0  sin(0.6 {amp}  {fin} 0 0 10)
vsrcn    srcn    0  sin(0.6 {-amp} {fin} 0 0 10)
rinp     srcp    inp  50
rinn     srcn    inn  50
vclk     clk_src 0  pulse(0 {vddd} 0 100p 100p {tclk/2-100p} {tclk})
rclk     clk_src clk  50

* ----------------------------------------------------------------------------
* Converter
* ----------------------------------------------------------------------------

xadc     inp inn clk vrefp vrefn vcm ibias vdda vddd 0
+        d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 clkd adc_core

* ----------------------------------------------------------------------------
* Correction logic in Icarus
* ----------------------------------------------------------------------------

* Bridge delays are set, because the XSPICE default is 1 ns. The input
* bridge has one threshold: a band between two thresholds emits unknown
* states, and 0 to x to 1 is two rising edges to the logic.
vrst     rst_src 0  pwl(0 0 {1.6*tclk} 0 {1.6*tclk+100p} {vddd})
abin     [clkd rst_src d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+        [lclk lrst l14 l13 l12 l11 l10 l9 l8 l7 l6 l5 l4 l3 l2 l1 l0] bridge_in
alogic   [lclk lrst l14 l13 l12 l11 l10 l9 l8 l7 l6 l5 l4 l3 l2 l1 l0]
+        [q7 q6 q5 q4 q3 q2 q1 q0 qv] null correct
about    [q7 q6 q5 q4 q3 q2 q1 q0 qv]
+        [code7 code6 code5 code4 code3 code2 code1 code0 valid] bridge_out
.model bridge_in  adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p
.model bridge_out dac_bridge out_low=0 out_high=1 t_rise=50p t_fall=50p
.model correct    d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/adc_correct.vvp"]
