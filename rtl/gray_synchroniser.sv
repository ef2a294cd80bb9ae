// Two-flop synchroniser of the divider's Gray count into the reference domain.
module gray_synchroniser #(
    parameter int WIDTH = 8
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] gray,
    output logic [2:0]       edges   // divider edges seen since the last cycle
);

  logic [WIDTH-1:0] first;
  logic [WIDTH-1:0] second;
  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] binary_last;
  logic [WIDTH-1:0] difference;

  // GRAY TO BINARY
  for (genvar i = 0; i < WIDTH; i++) begin : to_binary
    assign binary[i] = ^second[WIDTH-1:i];
  end

  assign difference = binary - binary_last;

  // SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first       <= '0;
      second      <= '0;
      binary_last <= '0;
      edges       <= '0;
    end else begin
      first       <= gray;
      second      <= first;
      binary_last <= binary;
      edges       <= (difference > WIDTH'(7)) ? 3'd7 : difference[2:0];
    end
  end

endmodule
