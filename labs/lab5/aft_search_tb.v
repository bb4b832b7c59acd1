// Icarus testbench of aft_search.v: a comparator model answers from a target
// code (cmp = 1 while the code under trial is at most the target, as the
// analog half answers while C(code) is under the capacitance that makes RC
// equal the period), for each of the 64 targets and for a comparator that
// always answers 0. Each search must return the target in exactly CYCLES
// clock cycles (the rising edge that first sees start high to the one that
// raises done), try the bits most significant first, hold s1 high for
// exactly one period per bit, never close two of s0, s1, s2 at once and
// keep the code still from a discharge to its decision. The comparator
// model evaluates as the analog half does, on the falling edge of clk
// while s2 is high (labs/lab5/README.md).
// Prints one line per search and a summary; any miss ends in $fatal.
`timescale 1ns / 1ps

module aft_search_tb;
    localparam real PERIOD = 1000.0;  // ns: the table's 1 us reference clock
    parameter integer CYCLES = 18;    // three cycles a bit, six bits (the table's search_cycles)

    reg clk = 1'b0;
    reg start = 1'b0;
    reg cmp = 1'b0;
    wire s0, s1, s2, done;
    wire [5:0] t;

    aft_search dut (.clk(clk), .start(start), .cmp(cmp), .s0(s0), .s1(s1),
                    .s2(s2), .t(t), .done(done));

    always #(PERIOD / 2) clk = ~clk;

    integer target;          // -1: a comparator that always answers 0
    integer errors = 0;
    integer found = 0;

    // the comparator model: evaluates on clk's falling edge while s2 is
    // high, decides 5 ns later and holds its answer until the next decision
    always @(negedge clk) if (s2 === 1'b1) begin
        #5 cmp = (target >= 0) && ($unsigned(t) <= target);
    end

    // per search: charge windows, trials, overlaps
    integer charges;
    integer trial_bits [0:5];
    realtime s1_rise = -1.0;
    reg [5:0] code_at_dis;
    always @(posedge s1) s1_rise = $realtime;
    // (s1 leaving x at the first reset edge is no charge)
    always @(negedge s1) if (s1_rise >= 0.0) begin
        if ($realtime - s1_rise != PERIOD) begin
            $display("FAIL target %0d: s1 high for %0t ns, not one period", target, $realtime - s1_rise);
            errors = errors + 1;
        end
        charges = charges + 1;
    end
    always @(posedge s0) begin
        #1 code_at_dis = t;
        if (charges < 6) trial_bits[charges] = lowest_set(t);
    end
    always @(negedge clk) if (s2 === 1'b1) begin
        if (t !== code_at_dis) begin
            $display("FAIL target %0d: the code moved between discharge and compare (%0d, %0d)", target, code_at_dis, t);
            errors = errors + 1;
        end
    end
    always @(s0 or s1 or s2) begin
        if ((s0 + s1 + s2) > 1) begin
            $display("FAIL target %0d: two of s0, s1, s2 closed at once", target);
            errors = errors + 1;
        end
    end

    // the lowest set bit of a trial code: the bit under trial
    function integer lowest_set(input [5:0] c);
        integer i;
        begin
            lowest_set = -1;
            for (i = 5; i >= 0; i = i - 1)
                if (c[i]) lowest_set = i;
        end
    endfunction

    task search(input integer tgt);
        integer n, k;
        begin
            target = tgt;
            charges = 0;
            for (k = 0; k < 6; k = k + 1) trial_bits[k] = -1;
            start = 1'b0;
            repeat (3) @(posedge clk);
            #(PERIOD / 4) start = 1'b1;
            @(posedge clk);     // this edge sees start: the first discharge
            n = 0;
            #1;
            while (!done && n < 4 * CYCLES) begin
                @(posedge clk);
                #1 n = n + 1;   // read done after the edge's updates
            end
            // the bits tried, most significant first (each trial code's lowest set bit)
            for (k = 0; k < 6; k = k + 1)
                if (trial_bits[k] != 5 - k) begin
                    $display("FAIL target %0d: trial %0d tried bit %0d, not bit %0d", tgt, k, trial_bits[k], 5 - k);
                    errors = errors + 1;
                end
            if (!done || n != CYCLES || charges != 6 || $unsigned(t) != (tgt < 0 ? 0 : tgt)) begin
                $display("FAIL target %0d: code %0d, done %b after %0d cycles, %0d charges (want code %0d, %0d cycles, 6 charges)",
                         tgt, t, done, n, charges, (tgt < 0 ? 0 : tgt), CYCLES);
                errors = errors + 1;
            end else begin
                if (tgt >= 0) found = found + 1;
                $display("search target %0d: code %0d in %0d cycles", tgt, t, n);
            end
            // the code holds while start stays high
            repeat (5) @(posedge clk);
            #1 if ($unsigned(t) != (tgt < 0 ? 0 : tgt) || !done || s0 || s1 || s2) begin
                $display("FAIL target %0d: the code or done did not hold after the search", tgt);
                errors = errors + 1;
            end
        end
    endtask

    integer tg;
    initial begin
        for (tg = 0; tg < 64; tg = tg + 1) search(tg);
        search(-1);
        $display("summary: %0d of 64 targets found in %0d cycles each, %0d errors", found, CYCLES, errors);
        if (errors != 0 || found != 64) $fatal(1, "aft_search_tb: FAIL");
        $display("aft_search_tb: PASS");
        $finish;
    end
endmodule
