`timescale 1ns / 1ps

module counter_tb;

    localparam real HALF_PERIOD = 162.75;
    localparam int  LENGTH = 4096;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       stream = 1'b0;
    logic [1:0] window = 2'b00;
    logic       done;
    logic       pass;

    int         failures = 0;
    int         unknown_outputs = 0;
    logic       reset_seen = 1'b0;
    integer     seed;

    always #(HALF_PERIOD) clk = ~clk;

    counter dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .start  (start),
        .\bit   (stream),
        .window (window),
        .done   (done),
        .pass   (pass)
    );

    // reference model
    int         lower [4] = '{2044, 3057, 3068, 1};
    int         upper [4] = '{2052, 3087, 3076, 4095};
    int         model_sampled = -1;
    int         model_ones = 0;
    int         model_selection = 0;
    logic       model_done = 1'b0;
    logic       model_pass = 1'b0;

    always @(posedge clk or negedge rst_n) begin
        if (rst_n !== 1'b1) begin
            model_sampled = -1;
            model_ones = 0;
            model_done = 1'b0;
            model_pass = 1'b0;
        end else if (start) begin
            model_sampled = 0;
            model_ones = 0;
            model_selection = window;
            model_done = 1'b0;
            model_pass = 1'b0;
        end else if (model_sampled >= 0) begin
            model_ones = model_ones + (stream ? 1 : 0);
            model_sampled = model_sampled + 1;
            if (model_sampled == LENGTH) begin
                model_done = 1'b1;
                model_pass = model_ones >= lower[model_selection]
                             && model_ones <= upper[model_selection];
                model_sampled = -1;
            end
        end
    end

    // Icarus 13 returns 1 from $isunknown of a concatenation, so an x or z is
    // found with the reduction XOR instead.
    function automatic logic unknown(input logic [1:0] outputs);
        return (^outputs) === 1'bx;
    endfunction

    // comparison
    task automatic compare(input string where);
        if (unknown({done, pass})) begin
            unknown_outputs++;
            $display("%t %s: unknown output, done %b pass %b", $time, where, done, pass);
        end
        if (done !== model_done || pass !== model_pass) begin
            failures++;
            if (failures <= 20)
                $display("%t %s: done %b pass %b, model done %b pass %b",
                         $time, where, done, pass, model_done, model_pass);
        end
    endtask

    always @(negedge rst_n) reset_seen = 1'b1;

    always @(negedge clk)
        if (reset_seen)
            compare("cycle");

    // stimulus
    task automatic step(input logic start_value, input logic bit_value);
        @(negedge clk);
        start = start_value;
        stream = bit_value;
    endtask

    // The bit at the start edge is 1 and must not count, and the window is
    // inverted once start falls because only the value at start may matter.
    // The caller drives the first counted bit at the negedge it returns on.
    task automatic launch(input logic [1:0] selection);
        @(negedge clk);
        start = 1'b1;
        stream = 1'b1;
        window = selection;
        @(negedge clk);
        start = 1'b0;
        window = ~selection;
    endtask

    // exactly ones of length bits, at random places (selection sampling)
    task automatic feed_exact(input int length, input int ones);
        int left;
        logic value;
        left = ones;
        for (int remaining = length; remaining > 0; remaining--) begin
            value = ($unsigned($random(seed)) % remaining) < left;
            if (value)
                left--;
            if (remaining < length)
                @(negedge clk);
            stream = value;
        end
    endtask

    task automatic feed_density(input int length, input int permille);
        for (int index = 0; index < length; index++) begin
            if (index > 0)
                @(negedge clk);
            stream = ($unsigned($random(seed)) % 1000) < permille;
        end
    endtask

    task automatic feed_constant(input int length, input logic value);
        for (int index = 0; index < length; index++) begin
            if (index > 0)
                @(negedge clk);
            stream = value;
        end
    endtask

    task automatic expect_result(input logic expected, input string name);
        @(negedge clk);
        if (done !== 1'b1 || pass !== expected) begin
            failures++;
            $display("%s: done %b pass %b, expected done 1 pass %b", name, done, pass, expected);
        end
    endtask

    // pass is left to the cycle comparison with the model
    task automatic expect_done(input string name);
        @(negedge clk);
        if (done !== 1'b1) begin
            failures++;
            $display("%s: done %b, expected 1", name, done);
        end
    endtask

    task automatic expect_idle(input string name);
        if (done !== 1'b0 || pass !== 1'b0) begin
            failures++;
            $display("%s: done %b pass %b, expected both 0", name, done, pass);
        end
    endtask

    task automatic check_reset(input string name);
        #1;
        if (unknown({done, pass})) begin
            unknown_outputs++;
            $display("%s: unknown output in reset, done %b pass %b", name, done, pass);
        end
        expect_idle(name);
    endtask

    task automatic bound_case(input logic [1:0] selection, input int ones, input logic expected);
        string name;
        name = $sformatf("window %b, %0d ones", selection, ones);
        seed = 1000 * (selection + 1) + ones;
        launch(selection);
        feed_exact(LENGTH, ones);
        expect_result(expected, name);
    endtask

    initial begin
        $timeformat(-6, 3, " us", 0);

        // outputs are unknown until the first reset
        repeat (2) @(negedge clk);
        #40;
        rst_n = 1'b0;
        check_reset("power-up reset");
        repeat (3) @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        check_reset("start held in reset");
        start = 1'b0;
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        check_reset("after reset");

        // window bounds and one past each
        for (int selection = 0; selection < 4; selection++) begin
            bound_case(selection[1:0], lower[selection] - 1, 1'b0);
            bound_case(selection[1:0], lower[selection],     1'b1);
            bound_case(selection[1:0], upper[selection],     1'b1);
            bound_case(selection[1:0], upper[selection] + 1, 1'b0);
        end

        // seeded random bitstreams around each window and at plain densities
        for (int trial = 0; trial < 16; trial++) begin
            int selection;
            int centre;
            int spread;
            seed = 7919 * (trial + 1);
            selection = trial % 4;
            case (selection)
                0:       centre = 2048;
                3:       centre = trial < 8 ? 8 : 4088;
                default: centre = 3072;
            endcase
            spread = selection == 1 ? 20 : 8;
            launch(selection[1:0]);
            feed_exact(LENGTH, centre - spread + $unsigned($random(seed)) % (2 * spread + 1));
            expect_done($sformatf("random trial %0d", trial));
        end
        seed = 91;
        launch(2'b00);
        feed_density(LENGTH, 500);
        expect_done("density 0.5");
        launch(2'b01);
        feed_density(LENGTH, 750);
        expect_done("density 0.75");
        launch(2'b11);
        feed_density(LENGTH, 1);
        expect_done("density 0.001");
        launch(2'b11);
        feed_density(LENGTH, 999);
        expect_done("density 0.999");

        // restart after 1000 ones, which alone would push the count out of the window
        seed = 201;
        launch(2'b00);
        feed_constant(1000, 1'b1);
        launch(2'b00);
        feed_exact(LENGTH, 2048);
        expect_result(1'b1, "restart after 1000 ones");

        // restart after 1000 zeros, with a different window
        seed = 202;
        launch(2'b11);
        feed_constant(1000, 1'b0);
        launch(2'b01);
        feed_exact(LENGTH, 3072);
        expect_result(1'b1, "restart after 1000 zeros");

        // restart on the edge that would have sampled the last bit
        seed = 203;
        launch(2'b10);
        feed_exact(LENGTH - 1, 3000);
        step(1'b1, 1'b1);
        window = 2'b00;
        step(1'b0, 1'b0);
        window = 2'b11;
        expect_idle("restart on the last edge");
        feed_exact(LENGTH, 2044);
        expect_result(1'b1, "restart on the last edge");

        // start held for five edges counts from the last of them
        seed = 204;
        @(negedge clk);
        start = 1'b1;
        window = 2'b00;
        stream = 1'b1;
        repeat (4) @(negedge clk);
        start = 1'b0;
        window = 2'b01;
        feed_exact(LENGTH, 2052);
        expect_result(1'b1, "start held for five edges");

        // reset during a count stops it
        seed = 205;
        launch(2'b11);
        feed_exact(2000, 1000);
        #40;
        rst_n = 1'b0;
        check_reset("reset during a count");
        @(negedge clk);
        rst_n = 1'b1;
        feed_density(LENGTH + 100, 500);
        expect_idle("no result after a reset during a count");

        // reset with a passing result on the outputs
        seed = 206;
        launch(2'b11);
        feed_exact(LENGTH, 100);
        expect_result(1'b1, "result before reset");
        #40;
        rst_n = 1'b0;
        check_reset("reset with a result");
        @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        expect_idle("after reset with a result");

        // a count after a reset
        seed = 207;
        launch(2'b10);
        feed_exact(LENGTH, 3076);
        expect_result(1'b1, "count after a reset");

        @(negedge clk);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
