// Start-up with random registers
module startup_tb;

    // EN tied high, READY rising after +ready=N clocks; Verilator's seeded
    // randomisation sets every register at time zero

    localparam int LIMIT = 1000;

    logic       clk = 1'b0;
    logic       en = 1'b1;
    logic       ready = 1'b0;
    logic       cmp = 1'b0;
    logic [1:0] g = 2'd2;
    logic [7:0] trim;
    logic [1:0] gsel;
    logic       half, hold, swap, eq, strobe, connect, done;

    sar dut (.*);

    always #25 clk = !clk;

    int ready_clock;
    int clocks = 0;
    int searches = 0;
    int half_clocks = 0;
    int done_clock = -1;
    int done_early = 0;
    string search_clocks = "";
    string search_steps = "";

    // report the random state at time zero
    initial begin
        if (!$value$plusargs("ready=%d", ready_clock)) $fatal(1, "startup: no +ready");
        #1 $display("startup: initial trim=%0d gsel=%0d done=%0d hold=%0d", trim, gsel, done, hold);
    end

    // sample each clock at its falling edge
    always @(negedge clk) begin
        clocks <= clocks + 1;
        cmp <= 1'($urandom);
        if (clocks + 1 == ready_clock) ready <= 1'b1;
        if (half) begin
            if (half_clocks == 0) search_steps = {search_steps, $sformatf("%0d,", gsel)};
            half_clocks <= half_clocks + 1;
        end else if (half_clocks != 0) begin
            searches <= searches + 1;
            search_clocks = {search_clocks, $sformatf("%0d,", half_clocks)};
            half_clocks <= 0;
        end
        if (done && done_clock < 0) begin
            done_clock = clocks + 1;
            if (searches != 4 || !ready) done_early <= 1;
        end
        if (done_clock > 0 && clocks + 1 >= done_clock + 20 || clocks + 1 >= LIMIT) begin
            $display("startup: ready_clock=%0d done_clock=%0d searches=%0d search_clocks=%s search_steps=%s done_early=%0d",
                     ready_clock, done_clock, searches, search_clocks, search_steps, done_early);
            $finish;
        end
    end

endmodule
