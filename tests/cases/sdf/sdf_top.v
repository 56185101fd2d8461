// One library buffer between two ports.
module sdf_top (a, y);
  input a;
  output y;
  wire a;
  wire y;
  sdf_buffer u1 (
    .A(a),
    .Y(y)
  );
endmodule
