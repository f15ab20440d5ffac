// Reset test for pintail_testctl (Icarus, -g2012)

`timescale 1ns / 1ps

module ctl_reset;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       por_n = 1'b0;
    logic       test_en = 1'b0;
    logic [7:0] period = 8'd16;
    logic       inj_en;
    logic [2:0] inj_fire;
    logic [2:0] code;
    logic       strobe_flag;
    logic       refresh;
    logic       hold;
    logic       ready;
    logic       in_reset;

    int errors = 0;
    int unknowns = 0;
    int resets = 0;
    int strobes = 0;
    int clocks_out_of_reset = 0;

    pintail_testctl dut (
        .clk(clk), .rst_n(rst_n), .por_n(por_n), .test_en(test_en), .period(period),
        .inj_en(inj_en), .inj_fire(inj_fire), .code(code), .strobe_flag(strobe_flag),
        .refresh(refresh), .hold(hold), .ready(ready)
    );

    assign in_reset = !(rst_n && por_n);

    always #12.5 clk = ~clk;

    // Reduction XOR finds unknown bits (Icarus 13 $isunknown fails on a concatenation)
    wire [10:0] outputs = {inj_en, inj_fire, code, strobe_flag, refresh, hold, ready};
    wire unknown = (^outputs) === 1'bx;

    // Outputs are checked from the first falling clock edge, which follows a
    // rising one taken in reset.
    always @(negedge clk) begin
        if (unknown) begin
            $display("FAIL %0t unknown output en=%b fire=%b code=%b flag=%b refresh=%b hold=%b ready=%b",
                     $time, inj_en, inj_fire, code, strobe_flag, refresh, hold, ready);
            unknowns++;
        end
        if (in_reset && outputs !== 11'd0) begin
            $display("FAIL %0t outputs not idle in reset", $time);
            errors++;
        end
        if (clocks_out_of_reset > 3 && ready !== 1'b1) begin
            $display("FAIL %0t ready low %0d clocks after the release", $time, clocks_out_of_reset);
            errors++;
        end
        if (strobe_flag === 1'b1) strobes++;
    end

    always @(posedge clk) begin
        if (in_reset) clocks_out_of_reset = 0;
        else clocks_out_of_reset++;
    end

    // Every output is idle at once with either reset
    always @(negedge rst_n or negedge por_n) begin
        clocks_out_of_reset = 0;
        #0.5;
        if (outputs !== 11'd0) begin
            $display("FAIL %0t outputs not idle in reset: en=%b fire=%b code=%b flag=%b refresh=%b hold=%b ready=%b",
                     $time, inj_en, inj_fire, code, strobe_flag, refresh, hold, ready);
            errors++;
        end
    end

    initial begin
        int seed;
        seed = 7;
        void'($urandom(seed));

        // first reset from power-up, por_n released last
        #40 rst_n = 1'b1;
        #90 por_n = 1'b1;

        // random traffic with resets at random phases
        repeat (300) begin
            #($urandom % 2000 + 0.37);
            case ($urandom % 5)
                0: test_en = ~test_en;
                1: period = $urandom % 64;
                2: begin
                    rst_n = 1'b0;
                    resets++;
                    #($urandom % 60 + 0.6);
                    rst_n = 1'b1;
                end
                3: begin
                    por_n = 1'b0;
                    resets++;
                    #($urandom % 60 + 0.6);
                    if ($urandom % 2) begin
                        rst_n = 1'b0;
                        #($urandom % 60 + 0.6);
                        por_n = 1'b1;
                        #($urandom % 60 + 0.6);
                        rst_n = 1'b1;
                    end else begin
                        por_n = 1'b1;
                    end
                end
                default: test_en = 1'b1;
            endcase
        end

        $display("ctl_reset: %0d resets, %0d strobes, %0d errors", resets, strobes, errors);
        if (resets == 0 || strobes == 0) $fatal(1, "FAIL no reset or no strobe was exercised");
        $display("unknown_outputs = %0d", unknowns);
        $display("reset_errors = %0d", errors);
        $finish;
    end

endmodule
