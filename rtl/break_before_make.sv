module break_before_make (
  input  wire select,
  output wire first,
  output wire second
);

  wire select_n, first_gate, second_gate, first_late, second_late;

  (* keep *) sg13g2_inv_1 select_invert (.Y(select_n), .A(select));

  // the delay cells sense the driven outputs, so the gap holds at any load
  (* keep *) sg13g2_nor2_1 first_nor (.Y(first_gate), .A(select), .B(second_late));
  (* keep *) sg13g2_nor2_1 second_nor (.Y(second_gate), .A(select_n), .B(first_late));

  (* keep *) sg13g2_buf_4 first_drive (.X(first), .A(first_gate));
  (* keep *) sg13g2_buf_4 second_drive (.X(second), .A(second_gate));

  (* keep *) sg13g2_dlygate4sd1_1 first_delay (.X(first_late), .A(first));
  (* keep *) sg13g2_dlygate4sd1_1 second_delay (.X(second_late), .A(second));

endmodule
