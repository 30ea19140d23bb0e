// Parity, select and match logic that the four library functions cover
module tundra_small (
    input  [7:0] data,
    input  [1:0] select,
    input  [7:0] a,
    input  [7:0] b,
    input  [7:0] care,
    output       even,
    output [1:0] pick,
    output [3:0] hit
);

  // even parity of the data byte
  assign even = ~^data;

  // one bit from each nibble
  assign pick[0] = data[select];
  assign pick[1] = data[{1'b1, select}];

  // a bit pair hits when it matches or when neither of its care bits is set
  genvar i;
  generate
    for (i = 0; i < 4; i = i + 1) begin : pair
      assign hit[i] = (a[2*i+1:2*i] == b[2*i+1:2*i]) | ~(care[2*i] | care[2*i+1]);
    end
  endgenerate

endmodule
