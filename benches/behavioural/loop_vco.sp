* ==============================================================================
* loop_vco.sp    phase-integrating QVCO and prescaler, testbench only
* ==============================================================================

* Excess cycles over 6.4 GHz are integrated on node excess (1 V a cycle),
* so that the deck never draws the 6.4 GHz waveform. The vco_* parameters
* come from the loop bench.

.subckt loop_vco vdd vss vctrl ck400

* Varactor feed
rfeed   vctrl   feed    {vco_feed_r}
cfeed   feed    vss     {vco_feed_c}

* Phase integrator
* The source is off at the operating point, so excess starts at zero.
bdev    vss     excess  i = (time > 0 ? 1e-9 * vco_gain * (v(feed) - vco_vlock) : 0)
cint    excess  vss     1e-9
rint    excess  vss     1e15

* 400 MHz clock through 50 Ohm
bck     ck_src  vss     v = v(vdd) * (0.5 + 0.5 * tanh(vco_sharp
+                           * sin(2 * pi * (vco_nominal * (time - vco_delay) + v(excess)) / 16)))
rck     ck_src  ck400   50

.ends loop_vco
