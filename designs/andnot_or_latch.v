// andnot_or_latch.v -- the small design Yosys maps with every cell library Usfx writes: an AND-NOT, an OR
// and a level-sensitive latch (transparent while en is high).
module andnot_or_latch (a, sleep, b, c, en, d, x, y, q);
  input a, sleep, b, c, en, d;
  output x, y;
  output reg q;
  assign x = a & ~sleep;
  assign y = b | c;
  always @* begin
    if (en) q = d;
  end
endmodule
