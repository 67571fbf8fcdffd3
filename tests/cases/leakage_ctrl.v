// ---------------------------------------------------------------------------
// leakage_ctrl.v    mapped netlist for the leakage tests
// ---------------------------------------------------------------------------

module leaf_pair(a, y);
  input a;
  wire a;
  output y;
  wire y;
  wire middle;
  sky130_fd_sc_hd__inv_1 first (
    .A(a),
    .Y(middle)
  );
  sky130_fd_sc_hd__inv_1 second (.A(middle), .Y(y));
endmodule

(* top =  1  *)
(* src = "ctrl.sv:5.1-40.10" *)
module ctrl_top(clk, pd, q);
  input clk;
  wire clk;
  input pd;
  wire pd;
  output q;
  wire q;
  wire gclk;
  wire one;
  wire [1:0] chain;
  // one register behind a clock gate
  (* src = "ctrl.sv:20.5-22.30" *)
  sky130_fd_sc_hd__dfrtp_1 \state[0]$_DFF_PP0_  (
    .CLK(gclk),
    .D(chain[1]),
    .Q(q),
    .RESET_B(chain[0])
  );
  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK(clk),
    .GATE(one),
    .GCLK(gclk)
  );
  sky130_fd_sc_hd__conb_1 tie (.HI(one));
  leaf_pair \pair[0]  (.a(pd), .y(chain[0]));
  leaf_pair #(.UNUSED(1)) \pair[1]  (.a(q), .y(chain[1]));
  assign chain = {chain[1], chain[0]};
endmodule
