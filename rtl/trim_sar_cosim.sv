// ---------------------------------------------------------------------------
// trim_sar_cosim.sv  Trim search wrapper for ngspice d_cosim
// ---------------------------------------------------------------------------

// The d_cosim build reorders single ports, so they are packed into one
// input and one output vector. In a d_cosim instance the first node of a
// vector is its most significant bit.
//
//   d_cosim node   input              output
//   first          inputs[3]   clk    outputs[6]  search
//   second         inputs[2]   rst_n  outputs[5]  done
//   third          inputs[1]   start  outputs[4]  code[4]
//   fourth         inputs[0]   cmp    outputs[3]  code[3]
//   fifth                             outputs[2]  code[2]
//   sixth                             outputs[1]  code[1]
//   seventh                           outputs[0]  code[0]

module trim_sar_cosim (
  input  logic [3:0] inputs,
  output logic [6:0] outputs
);

  trim_sar sar (
    .clk    (inputs[3]),
    .rst_n  (inputs[2]),
    .start  (inputs[1]),
    .cmp    (inputs[0]),
    .search (outputs[6]),
    .done   (outputs[5]),
    .code   (outputs[4:0])
  );

endmodule
