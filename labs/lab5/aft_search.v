// Lab 5: the tuning loop's 6-bit successive-approximation search (the
// baseband LPF paper, section 5, Fig. 8: S0 discharges the capacitor, S1
// charges it from the replica's mirrored current for one clock period, S2
// hands it to the comparator, whose answer steers the capacitor array's code
// until RC equals the clock period, eq. 10).
//
// The ports and their timing are the analog half's (labs/lab5/README.md).
// One bit takes three clock cycles, most significant bit first:
//   discharge  s0 high, the code under trial on t[5:0] (the bit set)
//   charge     s1 high for exactly one period (from one rising edge to the
//              next): the charge time of eq. 9 is the clock period
//   compare    s2 high; the analog half's comparator evaluates from the
//              cycle's falling edge of clk (it makes that clock itself from
//              s2 and clk), and its answer is taken at the rising edge
//              that ends the cycle: half a period to decide
// cmp = 1 means Vcap > Vref after the charge: RC is shorter than the period,
// the array needs more capacitance, so the bit under trial is kept.
// A search is 18 cycles: the rising edge that first sees start high begins
// the first discharge, and the 18th rising edge after it takes the last
// answer and raises done; the code then holds until start falls.
// start low resets the search (code 0, done low, every switch open).
`timescale 1ns / 1ps

module aft_search (
    input  wire       clk,
    input  wire       start,
    input  wire       cmp,
    output reg        s0,
    output reg        s1,
    output reg        s2,
    output reg  [5:0] t,
    output reg        done
);
    localparam IDLE = 2'd0, DIS = 2'd1, CHG = 2'd2, CMP = 2'd3;

    reg [1:0] phase;
    reg [2:0] bitn;   // the bit under trial, 5 down to 0
    reg       armed;  // start was seen low: the next high begins a search

    always @(posedge clk) begin
        if (!start) begin
            phase <= IDLE;
            bitn  <= 3'd5;
            t     <= 6'd0;
            done  <= 1'b0;
            armed <= 1'b1;
            s0    <= 1'b0;
            s1    <= 1'b0;
            s2    <= 1'b0;
        end else begin
            case (phase)
                IDLE: if (armed) begin
                    armed <= 1'b0;
                    phase <= DIS;
                    bitn  <= 3'd5;
                    t     <= 6'b100000;
                    s0    <= 1'b1;
                end
                DIS: begin
                    phase <= CHG;
                    s0    <= 1'b0;
                    s1    <= 1'b1;
                end
                CHG: begin
                    phase <= CMP;
                    s1    <= 1'b0;
                    s2    <= 1'b1;
                end
                CMP: begin
                    s2 <= 1'b0;
                    // keep the bit under trial only when more capacitance is needed
                    if (!cmp) t[bitn] <= 1'b0;
                    if (bitn == 3'd0) begin
                        phase <= IDLE;
                        done  <= 1'b1;
                    end else begin
                        phase       <= DIS;
                        bitn        <= bitn - 3'd1;
                        t[bitn - 1] <= 1'b1;
                        s0          <= 1'b1;
                    end
                end
            endcase
        end
    end

endmodule
