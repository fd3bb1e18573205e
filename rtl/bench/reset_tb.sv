// Reset test of the sequencer
`timescale 1ns / 1ps
module reset_tb;

    localparam int OUTPUTS = 9;

    logic       clk = 1'b0;
    logic       run = 1'b0;
    logic       cmp = 1'b0;
    logic [1:0] g = 2'd1;

    // one sequencer a reset pin, both from power-up
    logic       en_a, ready_a;
    logic       en_b, ready_b;
    logic [7:0] trim_a, trim_b;
    logic [1:0] gsel_a, gsel_b;
    logic       half_a, hold_a, swap_a, eq_a, strobe_a, connect_a, done_a;
    logic       half_b, hold_b, swap_b, eq_b, strobe_b, connect_b, done_b;

    // one sequencer a reset pin, low from before time zero
    logic       en_c = 1'b0, ready_c = 1'b1;
    logic       en_d = 1'b1, ready_d = 1'b0;
    logic [7:0] trim_c, trim_d;
    logic [1:0] gsel_c, gsel_d;
    logic       half_c, hold_c, swap_c, eq_c, strobe_c, connect_c, done_c;
    logic       half_d, hold_d, swap_d, eq_d, strobe_d, connect_d, done_d;

    sar dut_c (.clk, .en(en_c), .ready(ready_c), .cmp, .g, .trim(trim_c), .gsel(gsel_c),
               .half(half_c), .hold(hold_c), .swap(swap_c), .eq(eq_c), .strobe(strobe_c),
               .connect(connect_c), .done(done_c));
    sar dut_d (.clk, .en(en_d), .ready(ready_d), .cmp, .g, .trim(trim_d), .gsel(gsel_d),
               .half(half_d), .hold(hold_d), .swap(swap_d), .eq(eq_d), .strobe(strobe_d),
               .connect(connect_d), .done(done_d));

    sar dut_a (.clk, .en(en_a), .ready(ready_a), .cmp, .g, .trim(trim_a), .gsel(gsel_a),
               .half(half_a), .hold(hold_a), .swap(swap_a), .eq(eq_a), .strobe(strobe_a),
               .connect(connect_a), .done(done_a));
    sar dut_b (.clk, .en(en_b), .ready(ready_b), .cmp, .g, .trim(trim_b), .gsel(gsel_b),
               .half(half_b), .hold(hold_b), .swap(swap_b), .eq(eq_b), .strobe(strobe_b),
               .connect(connect_b), .done(done_b));

    always #25 if (run) clk = !clk;
    always @(negedge clk) cmp <= !cmp;

    int unknown_total = 0;

    // count and name the unknown outputs of one sequencer
    task automatic check(input string scenario, input logic [7:0] trim, input logic [1:0] gsel,
                         input logic half, hold, swap, eq, strobe, connect, done);
        string names = "";
        int n = 0;
        if ($isunknown(trim))    begin n++; names = {names, " trim"};    end
        if ($isunknown(gsel))    begin n++; names = {names, " gsel"};    end
        if ($isunknown(half))    begin n++; names = {names, " half"};    end
        if ($isunknown(hold))    begin n++; names = {names, " hold"};    end
        if ($isunknown(swap))    begin n++; names = {names, " swap"};    end
        if ($isunknown(eq))      begin n++; names = {names, " eq"};      end
        if ($isunknown(strobe))  begin n++; names = {names, " strobe"};  end
        if ($isunknown(connect)) begin n++; names = {names, " connect"}; end
        if ($isunknown(done))    begin n++; names = {names, " done"};    end
        unknown_total += n;
        $display("reset: %s: unknown=%0d of %0d%s", scenario, n, OUTPUTS, names);
    endtask

    `define CHECK_A(s) check(s, trim_a, gsel_a, half_a, hold_a, swap_a, eq_a, strobe_a, connect_a, done_a)
    `define CHECK_C(s) check(s, trim_c, gsel_c, half_c, hold_c, swap_c, eq_c, strobe_c, connect_c, done_c)
    `define CHECK_D(s) check(s, trim_d, gsel_d, half_d, hold_d, swap_d, eq_d, strobe_d, connect_d, done_d)
    `define CHECK_B(s) check(s, trim_b, gsel_b, half_b, hold_b, swap_b, eq_b, strobe_b, connect_b, done_b)

    initial begin
        // drive the pins, no clock edge yet: the pins are X until a source
        // drives them, and an edge-triggered reset needs that edge; a pin low
        // from before time zero resets the logic at the first clock instead
        #0.5;
        en_a = 1'b0;
        ready_a = 1'b1;
        en_b = 1'b1;
        ready_b = 1'b0;
        #0.5;
        `CHECK_A("en low at power-up, no clock");
        `CHECK_B("ready low at power-up, no clock");

        // power-up, one clock and three clocks
        run = 1'b1;
        @(posedge clk);
        #1;
        `CHECK_C("en low from before time zero, one clock");
        `CHECK_D("ready low from before time zero, one clock");
        repeat (2) @(posedge clk);
        #1;
        `CHECK_A("en low at power-up, three clocks");
        `CHECK_B("ready low at power-up, three clocks");

        // release, then reset in the middle of the first search
        en_a = 1'b1;
        ready_b = 1'b1;
        repeat (140) @(posedge clk);
        #5;
        en_a = 1'b0;
        ready_b = 1'b0;
        #1;
        `CHECK_A("en low during a search, no clock");
        `CHECK_B("ready low during a search, no clock");
        repeat (3) @(posedge clk);
        #1;
        `CHECK_A("en low during a search, three clocks");
        `CHECK_B("ready low during a search, three clocks");

        $display("reset: checks=10 unknown_outputs=%0d", unknown_total);
        $finish;
    end

endmodule
