// Offset calibration sequencer
module sar (
    input  logic       clk,
    input  logic       en,
    input  logic       ready,
    input  logic       cmp,
    input  logic [1:0] g,
    output logic [7:0] trim,
    output logic [1:0] gsel,
    output logic       half,
    output logic       hold,
    output logic       swap,
    output logic       eq,
    output logic       strobe,
    output logic       connect,
    output logic       done
);

    localparam int WAIT_CLOCKS    = 120;
    localparam int CONNECT_CLOCKS = 60;
    localparam int GAP_CLOCKS     = 24;
    localparam int SETTLE_CLOCKS  = 4;
    localparam int RELEASE_CLOCKS = 4;
    localparam logic [7:0] MID_SCALE = 8'd128;
    localparam logic [6:0] FIRST_TRIAL = 7'b100_0000;
    localparam logic [1:0] TOP_STEP = 2'd3;

    typedef enum logic [2:0] {WAIT, GAP, SETTLE, SEARCH, RESULT, RELEASE, IDLE} state_t;
    // one bit: set trial and equalise, settle, strobe and keep
    typedef enum logic [1:0] {TRIAL, INTEGRATE, DECIDE} beat_t;

    // reset while either input is low
    logic arm;
    assign arm = en && ready;

    // reset release synchroniser
    logic [1:0] release_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge arm)
        if (!arm) release_sync <= 2'b00;
        else      release_sync <= {release_sync[0], 1'b1};

    assign reset_n = release_sync[1];

    state_t     state;
    beat_t      beat;
    logic [7:0] count;
    logic [2:0] bit_index;
    logic [6:0] code;
    logic [6:0] direct_code;
    logic [3:0][7:0] stored;
    logic [1:0] step;
    logic [1:0] g_meta;
    logic [1:0] g_sync;
    logic [1:0] g_last;
    logic [1:0] g_stable;
    logic       keep;
    logic [6:0] trial_bit;
    logic [6:0] decided;
    logic [6:0] next_trial;
    logic [7:0] sum;

    // swapped sense: decision inverted
    assign keep       = swap ? !cmp : cmp;
    assign trial_bit  = 7'd1 << bit_index;
    assign decided    = keep ? code : code & ~trial_bit;
    assign next_trial = decided | trial_bit >> 1;
    assign sum        = {1'b0, direct_code} + {1'b0, code};

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state       <= WAIT;
            beat        <= TRIAL;
            count       <= '0;
            bit_index   <= 3'd6;
            code        <= FIRST_TRIAL;
            direct_code <= '0;
            stored      <= {4{MID_SCALE}};
            step        <= TOP_STEP;
            g_meta      <= TOP_STEP;
            g_sync      <= TOP_STEP;
            g_last      <= TOP_STEP;
            g_stable    <= TOP_STEP;
            gsel        <= TOP_STEP;
            trim        <= MID_SCALE;
            half        <= 1'b0;
            hold        <= 1'b0;
            swap        <= 1'b0;
            eq          <= 1'b0;
            strobe      <= 1'b0;
            connect     <= 1'b0;
            done        <= 1'b0;
        end else begin
            // synchronise the gain pins; keep a value seen on two clocks
            g_meta <= g;
            g_sync <= g_meta;
            g_last <= g_sync;
            if (g_sync == g_last)
                g_stable <= g_sync;

            unique case (state)
                // eq samples the static branch voltage until a clock before
                // the sense connects, and the sense connects before hold
                WAIT: begin
                    count <= count + 8'd1;
                    eq    <= count < 8'(WAIT_CLOCKS - CONNECT_CLOCKS - 2);
                    if (count == 8'(WAIT_CLOCKS - CONNECT_CLOCKS - 1))
                        connect <= 1'b1;
                    if (count == 8'(WAIT_CLOCKS - 1)) begin
                        count <= '0;
                        hold  <= 1'b1;
                        half  <= 1'b1;
                        state <= SETTLE;
                    end
                end

                // the branch currents settle to the new step's ladder DC
                GAP: begin
                    count <= count + 8'd1;
                    if (count == 8'(GAP_CLOCKS - 1)) begin
                        count <= '0;
                        half  <= 1'b1;
                        state <= SETTLE;
                    end
                end

                SETTLE: begin
                    count <= count + 8'd1;
                    if (count == 8'(SETTLE_CLOCKS - 1)) begin
                        count <= '0;
                        eq    <= 1'b1;
                        state <= SEARCH;
                    end
                end

                SEARCH: begin
                    unique case (beat)
                        TRIAL: begin
                            eq   <= 1'b0;
                            beat <= INTEGRATE;
                        end
                        INTEGRATE: begin
                            strobe <= 1'b1;
                            beat   <= DECIDE;
                        end
                        DECIDE: begin
                            strobe <= 1'b0;
                            beat   <= TRIAL;
                            if (bit_index != 3'd0) begin
                                code      <= next_trial;
                                trim      <= {next_trial, 1'b0};
                                bit_index <= bit_index - 3'd1;
                                eq        <= 1'b1;
                            end else begin
                                bit_index <= 3'd6;
                                if (!swap) begin
                                    direct_code <= decided;
                                    code        <= FIRST_TRIAL;
                                    trim        <= MID_SCALE;
                                    swap        <= 1'b1;
                                    state       <= SETTLE;
                                end else begin
                                    code  <= decided;
                                    trim  <= {decided, 1'b0};
                                    state <= RESULT;
                                end
                            end
                        end
                        default: beat <= TRIAL;
                    endcase
                end

                // store this step's code; after the last step the quad takes
                // its gates back while the sense still holds the branch nodes
                RESULT: begin
                    stored[step] <= sum;
                    code         <= FIRST_TRIAL;
                    half         <= 1'b0;
                    swap         <= 1'b0;
                    count        <= '0;
                    if (step != 2'd0) begin
                        step  <= step - 2'd1;
                        gsel  <= step - 2'd1;
                        trim  <= MID_SCALE;
                        state <= GAP;
                    end else begin
                        hold  <= 1'b0;
                        gsel  <= g_stable;
                        trim  <= (g_stable == 2'd0) ? sum : stored[g_stable];
                        state <= RELEASE;
                    end
                end

                // done releases the branch nodes
                RELEASE: begin
                    count <= count + 8'd1;
                    if (count == 8'(RELEASE_CLOCKS - 1)) begin
                        connect <= 1'b0;
                        done    <= 1'b1;
                        state   <= IDLE;
                    end
                end

                // follow the pins, never searching again
                IDLE: begin
                    if (g_stable != gsel) begin
                        gsel <= g_stable;
                        trim <= stored[g_stable];
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
