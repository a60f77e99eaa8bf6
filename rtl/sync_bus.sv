// Synchroniser for a quasi-static bus

module sync_bus #(
    parameter int WIDTH = 8,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] in,
    output logic [WIDTH-1:0] out
);

  logic [WIDTH-1:0] first, second, third;

  // Take the bus only when two resolved samples agree, so a change in flight is never split
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first  <= RESET_VALUE;
      second <= RESET_VALUE;
      third  <= RESET_VALUE;
      out    <= RESET_VALUE;
    end else begin
      first  <= in;
      second <= first;
      third  <= second;
      if (second == third) out <= third;
    end
  end

endmodule
