`timescale 1ns / 1ps

// sinc3 decimator of the modulator's bitstream, Hogenauer form
module gwasd2_sinc3 (
    input  logic               clk,
    input  logic               rst,
    input  logic               mode,
    input  logic               bit_in,
    output logic signed [25:0] dout,
    output logic               valid
);

    // integrators wrap, so the combs recover every word exactly once their pipeline is full
    logic signed [25:0] integ1, integ2, integ3;
    logic signed [25:0] comb1_delay, comb2_delay, comb3_delay;
    logic signed [25:0] comb1, comb2, comb3;
    logic [7:0] count;
    logic [1:0] blank;
    logic mode_seen;
    logic last;

    assign last  = mode_seen ? (count == 8'd127) : (count == 8'd255);
    assign comb1 = integ3 - comb1_delay;
    assign comb2 = comb1 - comb2_delay;
    assign comb3 = comb2 - comb3_delay;

    // input as +1 or -1
    always_ff @(posedge clk) begin
        if (rst) begin
            integ1 <= '0;
            integ2 <= '0;
            integ3 <= '0;
        end else begin
            integ1 <= integ1 + (bit_in ? 26'sd1 : -26'sd1);
            integ2 <= integ2 + integ1;
            integ3 <= integ3 + integ2;
        end
    end

    // a change of mode restarts the count and blanks three words
    always_ff @(posedge clk) begin
        if (rst || mode != mode_seen) begin
            count <= '0;
            blank <= 2'd3;
            mode_seen <= mode;
            valid <= 1'b0;
            if (rst) begin
                comb1_delay <= '0;
                comb2_delay <= '0;
                comb3_delay <= '0;
                dout <= '0;
            end
        end else begin
            count <= last ? '0 : count + 8'd1;
            valid <= last && blank == 2'd0;
            if (last) begin
                comb1_delay <= integ3;
                comb2_delay <= comb1;
                comb3_delay <= comb2;
                dout <= mode_seen ? comb3 <<< 3 : comb3;
                if (blank != 2'd0)
                    blank <= blank - 2'd1;
            end
        end
    end

endmodule
