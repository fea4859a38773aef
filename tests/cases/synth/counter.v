// Counter with load and enable

module counter (
    input  wire       clk,
    input  wire       load,
    input  wire       enable,
    input  wire [3:0] value,
    output reg  [3:0] count,
    output reg        wrapped
);
    always @(posedge clk) begin
        if (load)
            count <= value;
        else if (enable)
            count <= count + 4'd1;
        wrapped <= enable & (count == 4'hf);
    end
endmodule
