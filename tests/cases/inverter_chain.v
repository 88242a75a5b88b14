// two INVx1 in a chain, read by OpenSTA in the max-slew test
module inverter_chain (input in, output out);
  wire middle;
  INVx1_ASAP7_75t_R first (.A(in), .Y(middle));
  INVx1_ASAP7_75t_R second (.A(middle), .Y(out));
endmodule
