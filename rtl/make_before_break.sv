module make_before_break (
  input  wire select,
  output wire first,
  output wire second,
  output wire first_n,
  output wire second_n
);

  wire select_n, first_gate, second_gate, first_late, second_late;

  (* keep *) sg13g2_inv_1 select_invert (.Y(select_n), .A(select));

  (* keep *) sg13g2_nand2_1 first_nand (.Y(first_gate), .A(select), .B(second_late));
  (* keep *) sg13g2_nand2_1 second_nand (.Y(second_gate), .A(select_n), .B(first_late));

  (* keep *) sg13g2_buf_4 first_drive (.X(first), .A(first_gate));
  (* keep *) sg13g2_buf_4 second_drive (.X(second), .A(second_gate));

  // complements for the pmos switches, taken from the gates, so both stay low through the overlap
  (* keep *) sg13g2_inv_4 first_invert (.Y(first_n), .A(first_gate));
  (* keep *) sg13g2_inv_4 second_invert (.Y(second_n), .A(second_gate));

  (* keep *) sg13g2_dlygate4sd1_1 first_delay (.X(first_late), .A(first));
  (* keep *) sg13g2_dlygate4sd1_1 second_delay (.X(second_late), .A(second));

endmodule
