// Self-checking testbench of kb_trim, for the RTL and for the synthesised netlist
`timescale 1ns / 10ps

module tb_kb_trim;

    localparam real PERIOD = 20.0;
    localparam int  CYCLES = 3000;
    localparam logic [6:0] F0_RESET  = 7'd58;
    localparam logic [4:0] RBO_RESET = 5'd16;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       ld;
    logic [6:0] f0_in;
    logic [4:0] rbo_in;
    wire  [6:0] f0_code;
    wire  [4:0] rbo_code;

    kb_trim dut (
        .clk(clk), .rst_n(rst_n), .ld(ld), .f0_in(f0_in), .rbo_in(rbo_in),
        .f0_code(f0_code), .rbo_code(rbo_code)
    );

    always #(PERIOD / 2) clk = ~clk;

    // reference model
    // Reset holds the procedure's reset codes. The two clocks after the release and every clock with ld high
    // load the pins.
    logic [6:0] model_f0;
    logic [4:0] model_rbo;
    int         loads_left;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_f0   <= F0_RESET;
            model_rbo  <= RBO_RESET;
            loads_left <= 2;
        end else begin
            if (ld || loads_left > 0) begin
                model_f0  <= f0_in;
                model_rbo <= rbo_in;
            end
            if (loads_left > 0) loads_left <= loads_left - 1;
        end
    end

    // checks
    int  checks = 0;
    int  failures = 0;
    bit  armed = 1'b0;
    int  seed = 5813;

    // Icarus misreads $isunknown of a concatenation inside an automatic task, so the codes go through this.
    function automatic bit unknown(input logic [11:0] codes);
        return $isunknown(codes);
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("FAIL at %t: %s (f0_code %b rbo_code %b, model %0d %0d)",
                     $realtime, what, f0_code, rbo_code, model_f0, model_rbo);
    endtask

    task automatic check(input string where);
        checks++;
        if (unknown({f0_code, rbo_code}))
            fail({where, ": unknown output"});
        else if (f0_code !== model_f0 || rbo_code !== model_rbo)
            fail({where, ": output differs from the model"});
    endtask

    // Any unknown output once reset has acted is a failure, between checks too.
    always @(f0_code or rbo_code)
        if (armed && unknown({f0_code, rbo_code})) fail("unknown output between checks");

    // stimulus helpers
    task automatic set_pins(input logic [6:0] f0, input logic [4:0] rbo);
        f0_in  = f0;
        rbo_in = rbo;
    endtask

    task automatic random_pins;
        set_pins($random(seed), $random(seed));
    endtask

    // one clock: the check and new inputs at the falling edge, away from the register's sampling edge
    task automatic cycle(input string where);
        @(negedge clk);
        check(where);
    endtask

    // Assert rst_n asynchronously, a given time after a falling edge, and check the reset codes at once.
    task automatic reset_async(input real offset, input int hold_cycles, input real release_offset);
        @(negedge clk);
        check("before reset");
        #(offset);
        rst_n = 1'b0;
        #1;
        check("reset asserted mid-cycle");
        repeat (hold_cycles) cycle("in reset");
        #(release_offset);
        rst_n = 1'b1;
    endtask

    // Reset with the given pins and no strobe: the first clock after the release must load the pins, and the
    // codes must hold afterwards while the pins move.
    task automatic reset_test(input logic [6:0] f0, input logic [4:0] rbo, input real offset);
        ld = 1'b0;
        set_pins(f0, rbo);
        reset_async(offset, 2, 3.0);
        @(posedge clk);
        #1;
        checks++;
        if (unknown({f0_code, rbo_code}) || f0_code !== f0 || rbo_code !== rbo)
            fail($sformatf("pins %0d %0d not loaded at the first clock after reset", f0, rbo));
        repeat (3) cycle("after reset load");
        set_pins(~f0, ~rbo);
        repeat (3) cycle("pins moved without strobe");
        if (f0_code !== f0 || rbo_code !== rbo) fail("codes moved without strobe");
    endtask

    logic [6:0] pattern_f0  [8] = '{7'h7f, 7'h00, 7'h55, 7'h2a, 7'd57, 7'd59, 7'd1,  7'd126};
    logic [4:0] pattern_rbo [8] = '{5'h1f, 5'h00, 5'h0a, 5'h15, 5'd15, 5'd17, 5'd30, 5'd1};

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // power-up: reset asserted from the start, pins at all ones
        ld = 1'b0;
        set_pins(7'h7f, 5'h1f);
        rst_n = 1'b0;
        #1;
        armed = 1'b1;
        check("power-up reset");
        repeat (3) cycle("power-up reset");
        #(3.0);
        rst_n = 1'b1;
        @(posedge clk);
        #1;
        checks++;
        if (f0_code !== 7'h7f || rbo_code !== 5'h1f) fail("pins not loaded after power-up reset");
        repeat (4) cycle("after power-up");

        // directed resets with pins that differ from the reset codes
        foreach (pattern_f0[i]) reset_test(pattern_f0[i], pattern_rbo[i], 2.0 + 0.9 * i);

        // strobes
        set_pins(7'd100, 5'd3);
        repeat (2) cycle("pins set, no strobe");
        ld = 1'b1;
        cycle("strobe");
        ld = 1'b0;
        set_pins(7'd7, 5'd28);
        repeat (2) cycle("after strobe");

        // random strobes, pin changes and resets
        for (int n = 0; n < CYCLES; n++) begin
            int draw;
            draw = $unsigned($random(seed)) % 1000;
            if (draw < 8) begin
                reset_async(1.0 + ($unsigned($random(seed)) % 70) / 10.0, 1 + $unsigned($random(seed)) % 3,
                            1.0 + ($unsigned($random(seed)) % 70) / 10.0);
                random_pins();
            end else begin
                cycle("random");
                if (draw < 300) random_pins();
                ld = ($unsigned($random(seed)) % 8) == 0;
            end
        end

        // all ones and all zeros once more at the end
        reset_test(7'h7f, 5'h1f, 4.0);
        reset_test(7'h00, 5'h00, 6.0);

        $display("tb_kb_trim: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
