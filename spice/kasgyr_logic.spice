* ---------------------------------------------------------------------------
* kasgyr_logic.spice    controller co-simulation wrapper
* ---------------------------------------------------------------------------
.subckt kasgyr_logic vdd vss clk pd por_n comp imr0 imr1 imr2 imr3 gsel hold byp
+ fast strobe dac0 dac1 dac2 dac3 dac4 half rdy imr_held0 imr_held1 imr_held2
+ imr_held3 gsel_held pd_analog

* ---------------------------------------------------------------------------
* Input bridges
* ---------------------------------------------------------------------------
* One threshold at mid-supply. Separate in_low and in_high levels give an
* unknown state on every edge, which Icarus takes as a second rising edge.
Ainputs [%vd(clk vss) %vd(pd vss) %vd(por_n vss) %vd(comp vss)
+ %vd(imr3 vss) %vd(imr2 vss) %vd(imr1 vss) %vd(imr0 vss) %vd(gsel vss)]
+ [d_clk d_pd d_por_n d_comp d_imr3 d_imr2 d_imr1 d_imr0 d_gsel] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1e-12 fall_delay=1e-12

* ---------------------------------------------------------------------------
* Controller in Icarus
* ---------------------------------------------------------------------------
* The digital ports follow kasgyr_ctrl's declaration order, inputs first,
* and each bus comes most significant bit first. Icarus takes the input
* levels before its processes start, so a pd that is high from time zero
* makes no edge there. The first clk edge then resets the controller, and
* its outputs read low until that edge. The bridge reads por_n against half
* the nominal supply, so it reads asserted through the low part of a ramp.
Actrl [d_clk d_pd d_por_n d_comp d_imr3 d_imr2 d_imr1 d_imr0 d_gsel]
+ [d_hold d_byp d_fast d_strobe d_dac4 d_dac3 d_dac2 d_dac1 d_dac0 d_half d_rdy
+ d_imr_held3 d_imr_held2 d_imr_held1 d_imr_held0 d_gsel_held d_pd_controller]
+ controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl.vvp"]
+ delay=1e-12

* ---------------------------------------------------------------------------
* Start-up state of the analog power-down
* ---------------------------------------------------------------------------
* d_cosim drives every output low until Icarus first runs, at the first time
* step, so the operating point would have the analog blocks powered up. A
* pulse over the first nanosecond holds pd_analog high there, as the
* controller's reset does, and has no effect once Icarus runs.
Vstart start  vss    pwl(0 {vdd} 1n {vdd} 1.1n 0)
Astart [%vd(start vss)] [d_start] input_bridge
Apower [d_pd_controller d_start] d_pd_analog start_gate
.model start_gate d_or rise_delay=1e-12 fall_delay=1e-12

* ---------------------------------------------------------------------------
* Output bridges and buffers
* ---------------------------------------------------------------------------
Aoutputs [d_hold d_byp d_fast d_strobe d_dac0 d_dac1 d_dac2 d_dac3 d_dac4 d_half d_rdy
+ d_imr_held0 d_imr_held1 d_imr_held2 d_imr_held3 d_gsel_held d_pd_analog]
+ [a_hold a_byp a_fast a_strobe a_dac0 a_dac1 a_dac2 a_dac3 a_dac4 a_half a_rdy
+ a_imr_held0 a_imr_held1 a_imr_held2 a_imr_held3 a_gsel_held a_pd_analog]
+ output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p

Xhold   a_hold      vss vss vdd vdd hold      sky130_fd_sc_hd__buf_2
Xbyp    a_byp       vss vss vdd vdd byp       sky130_fd_sc_hd__buf_2
Xfast   a_fast      vss vss vdd vdd fast      sky130_fd_sc_hd__buf_2
Xstrobe a_strobe    vss vss vdd vdd strobe    sky130_fd_sc_hd__buf_2
Xdac0   a_dac0      vss vss vdd vdd dac0      sky130_fd_sc_hd__buf_2
Xdac1   a_dac1      vss vss vdd vdd dac1      sky130_fd_sc_hd__buf_2
Xdac2   a_dac2      vss vss vdd vdd dac2      sky130_fd_sc_hd__buf_2
Xdac3   a_dac3      vss vss vdd vdd dac3      sky130_fd_sc_hd__buf_2
Xdac4   a_dac4      vss vss vdd vdd dac4      sky130_fd_sc_hd__buf_2
Xhalf   a_half      vss vss vdd vdd half      sky130_fd_sc_hd__buf_2
Xrdy    a_rdy       vss vss vdd vdd rdy       sky130_fd_sc_hd__buf_2
Ximr0   a_imr_held0 vss vss vdd vdd imr_held0 sky130_fd_sc_hd__buf_2
Ximr1   a_imr_held1 vss vss vdd vdd imr_held1 sky130_fd_sc_hd__buf_2
Ximr2   a_imr_held2 vss vss vdd vdd imr_held2 sky130_fd_sc_hd__buf_2
Ximr3   a_imr_held3 vss vss vdd vdd imr_held3 sky130_fd_sc_hd__buf_2
Xgsel   a_gsel_held vss vss vdd vdd gsel_held sky130_fd_sc_hd__buf_2
Xpd     a_pd_analog vss vss vdd vdd pd_analog sky130_fd_sc_hd__buf_2

.ends kasgyr_logic
