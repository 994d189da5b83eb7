// -----------------------------------------------------------------------------
// gw_seq_reset_tb.sv    unknown outputs of the sequencer after reset
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module gw_seq_reset_tb;

    localparam int CLOCK_NS = 1000;

    logic clk;
    logic clock_on;
    logic rst_n;
    logic ready;
    logic det;
    logic range;
    logic pwr;
    logic arm;
    logic wake;

    gw_seq dut (
        .clk   (clk),
        .rst_n (rst_n),
        .ready (ready),
        .det   (det),
        .range (range),
        .pwr   (pwr),
        .arm   (arm),
        .wake  (wake)
    );

    initial clk = 1'b0;

    always begin
        #(CLOCK_NS / 2) clk = clock_on;
        #(CLOCK_NS / 2) clk = 1'b0;
    end

    // =========================================================================
    // Sampling
    // =========================================================================
    // From the first assertion of rst_n on, every output is sampled halfway
    // between clock edges and each bit that is x or z counts once.

    int unknown;
    int samples;
    bit sampling;

    task automatic sample;
        logic [2:0] outputs;
        outputs = {pwr, arm, wake};
        samples++;
        for (int i = 0; i < 3; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
        end
    endtask

    always #(CLOCK_NS) if (sampling) sample;

    // ten-clock tone for the armed part of the run
    always begin
        #(5 * CLOCK_NS) det = ready;
        #(5 * CLOCK_NS) det = 1'b0;
    end

    initial begin
        unknown  = 0;
        samples  = 0;
        sampling = 1'b0;
        clock_on = 1'b0;
        ready    = 1'b0;
        det      = 1'b0;
        range    = 1'b1;
        rst_n    = 1'b1;

        // reset with the clock stopped, as in power-down
        #(3 * CLOCK_NS + 200);
        rst_n = 1'b0;
        #1;
        sampling = 1'b1;
        sample;
        #(10 * CLOCK_NS);

        // clock running in reset, then released
        clock_on = 1'b1;
        #(10 * CLOCK_NS);
        rst_n = 1'b1;
        #(20 * CLOCK_NS);
        ready = 1'b1;
        #(300 * CLOCK_NS);

        // second reset on the 25 kHz range with the clock running
        rst_n = 1'b0;
        range = 1'b0;
        #(5 * CLOCK_NS);
        rst_n = 1'b1;
        #(100 * CLOCK_NS);

        sampling = 1'b0;
        $display("%0d samples of 3 outputs, arm %b, pwr %b", samples, arm, pwr);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
