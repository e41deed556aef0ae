// kb_trim holds the f0 code (TF) and the R_bo code (TR) that the level shifters pass to the analog core.
// While rst_n is low it holds the reset codes of the trim procedure (TF 58, TR 16), and the clocks after its
// release load the trim pins, so a trimmed part gets its codes back after every power-up. After that, ld high
// at a rising clock edge loads the pins again, and all twelve bits change together at that edge.

module kb_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ld,
    input  logic [6:0] f0_in,
    input  logic [4:0] rbo_in,
    output logic [6:0] f0_code,
    output logic [4:0] rbo_code
);

    // The kit has no plain set flop, so synthesis builds the bits that reset to one from reset flops with an
    // inverter on each side. With the flow's port buffers, only single-input gates lie between a flop and its
    // output, and these cannot glitch.
    localparam logic [6:0] F0_RESET  = 7'd58;
    localparam logic [4:0] RBO_RESET = 5'd16;

    // The pins are loaded at both clocks that follow the release of rst_n, not only the first. A release close
    // to a clock edge can free some flops one clock later than others, and every code flop must still load.
    logic [1:0] settle;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) settle <= 2'b00;
        else        settle <= {settle[0], 1'b1};
    end

    wire load = ld || !settle[1];

    // code register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            f0_code  <= F0_RESET;
            rbo_code <= RBO_RESET;
        end else if (load) begin
            f0_code  <= f0_in;
            rbo_code <= rbo_in;
        end
    end

endmodule
