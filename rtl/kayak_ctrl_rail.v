// Header, switched rail and reset-release cell of the controller, a transistor subcircuit.
(* blackbox *)
module kayak_ctrl_rail (
  input  wire PD,
  output wire RESET_N
);
endmodule
