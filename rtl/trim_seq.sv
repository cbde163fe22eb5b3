`timescale 1ns / 1ps

module trim_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic trim_en,
    output logic rst,
    output logic conn,
    output logic test,
    output logic dacen,
    output logic held
);

    typedef enum logic [1:0] {RUN, RESET, INTEGRATE, HOLD} state_t;

    localparam int RESET_CLOCKS = 8;
    localparam int INTEGRATE_CLOCKS = 16;

    state_t state;
    logic [3:0] count;
    logic [2:0] trim_sync;
    logic trim_rise, trim_level;

    // trim_sync[1:0] is the synchroniser, trim_sync[2] finds the rising edge
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            trim_sync <= '0;
        else
            trim_sync <= {trim_sync[1:0], trim_en};

    assign trim_level = trim_sync[1];
    assign trim_rise = trim_sync[1] & ~trim_sync[2];

    // outputs are set with the state they belong to, so every pin comes straight from a flop
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= RUN;
            count <= '0;
            {rst, conn, test, dacen, held} <= 5'b01010;
        end else
            case (state)
                RUN:
                    // the input stays connected through RESET, so that the input resistor's node
                    // sits at the virtual ground when integration starts
                    if (trim_rise) begin
                        state <= RESET;
                        count <= 4'(RESET_CLOCKS - 1);
                        {rst, conn, test, dacen, held} <= 5'b11100;
                    end
                RESET:
                    if (count == 0) begin
                        state <= INTEGRATE;
                        count <= 4'(INTEGRATE_CLOCKS - 1);
                        {rst, conn, test, dacen, held} <= 5'b01100;
                    end else
                        count <= count - 1'b1;
                INTEGRATE:
                    if (count == 0) begin
                        state <= HOLD;
                        {rst, conn, test, dacen, held} <= 5'b00101;
                    end else
                        count <= count - 1'b1;
                HOLD:
                    if (!trim_level) begin
                        state <= RUN;
                        {rst, conn, test, dacen, held} <= 5'b01010;
                    end
            endcase

endmodule
