`timescale 1ns / 1ps

module trim_seq_reset;

    localparam real PERIOD = 78.125;

    logic clk;
    logic rst_n;
    logic trim_en;
    logic rst, conn, test, dacen, held;

    // outputs seen unknown, one bit each
    logic [4:0] unknown = '0;
    string names[5] = '{"held", "dacen", "test", "conn", "rst"};
    int samples = 0;

    trim_seq dut (.*);

    task automatic sample(input string when);
        logic [4:0] outputs;
        outputs = {rst, conn, test, dacen, held};
        samples++;
        for (int i = 0; i < 5; i++)
            if ($isunknown(outputs[i]) && !unknown[i]) begin
                unknown[i] = 1'b1;
                $display("unknown output %s (%b) %s", names[i], outputs, when);
            end
    endtask

    task automatic half_clock();
        #(PERIOD / 2) clk = ~clk;
    endtask

    int seed = 7;

    initial begin
        // every input unknown, then rst_n low with the clock still unknown
        clk = 1'bx;
        rst_n = 1'bx;
        trim_en = 1'bx;
        #10;
        rst_n = 1'b0;
        #1;
        sample("with rst_n low and the clock unknown");

        // clock running in reset, TRIM_EN unknown, then arbitrary
        clk = 1'b0;
        repeat (8) begin
            half_clock();
            #1;
            sample("in reset with TRIM_EN unknown");
        end
        repeat (16) begin
            trim_en = $urandom(seed) % 2;
            seed++;
            half_clock();
            #1;
            sample("in reset with TRIM_EN arbitrary");
        end

        // release with TRIM_EN low
        trim_en = 1'b0;
        half_clock();
        rst_n = 1'b1;
        repeat (8) begin
            half_clock();
            #1;
            sample("after reset with TRIM_EN low");
        end

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
