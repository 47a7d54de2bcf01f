// Gates kept through synthesis and layout

// These drive hold, park and lock from flops of two clock domains. One gate whose inputs never
// switch together cannot glitch, but a network that synthesis or repair rebuilds from them can.
// Each gate is its own module, kept by synthesis, and the flow sets dont_touch on its cell.

(* keep_hierarchy *)
module melclk_keep_xor (
  input  logic a,
  input  logic b,
  output logic y
);
  assign y = a ^ b;
endmodule

(* keep_hierarchy *)
module melclk_keep_or (
  input  logic a,
  input  logic b,
  output logic y
);
  assign y = a | b;
endmodule

(* keep_hierarchy *)
module melclk_keep_and_not (
  input  logic a,
  input  logic b,
  output logic y
);
  assign y = a & !b;
endmodule
