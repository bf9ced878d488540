// bit is a SystemVerilog keyword, so the port is written as the escaped
// identifier \bit and keeps the plain name bit in every netlist.
module counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       \bit ,
    input  logic [1:0] window,
    output logic       done,
    output logic       pass
);

    logic        counting;
    logic [11:0] cycles;
    logic [12:0] ones;
    logic [1:0]  selected;
    logic [12:0] total;
    logic        in_window;

    assign total = ones + {12'd0, \bit };

    // window bounds, inclusive
    always_comb begin
        case (selected)
            2'b00:   in_window = total >= 13'd2044 && total <= 13'd2052;
            2'b01:   in_window = total >= 13'd3057 && total <= 13'd3087;
            2'b10:   in_window = total >= 13'd3068 && total <= 13'd3076;
            default: in_window = total >= 13'd1 && total <= 13'd4095;
        endcase
    end

    // A start at any edge clears the result and counts the bits of the next
    // 4096 edges against the window it samples, so a start during a count
    // begins the count again.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            counting <= 1'b0;
            cycles   <= '0;
            ones     <= '0;
            selected <= 2'b00;
            done     <= 1'b0;
            pass     <= 1'b0;
        end else if (start) begin
            counting <= 1'b1;
            cycles   <= '0;
            ones     <= '0;
            selected <= window;
            done     <= 1'b0;
            pass     <= 1'b0;
        end else if (counting) begin
            ones   <= total;
            cycles <= cycles + 12'd1;
            if (&cycles) begin
                counting <= 1'b0;
                done     <= 1'b1;
                pass     <= in_window;
            end
        end
    end

endmodule
