module sentry_timer (
    input  logic clk,
    input  logic long_hold,
    input  logic brown,
    input  logic unready,
    output logic rst_n
);

    logic       fault_n;
    logic       sync_first;
    logic       sync_ok;
    logic [9:0] count;
    logic       count_done;
    logic       release_reg;

    assign fault_n = ~(brown | unready);

    // synchroniser, cleared at once by any fault
    always_ff @(posedge clk or negedge fault_n) begin
        if (!fault_n) begin
            sync_first <= 1'b0;
            sync_ok    <= 1'b0;
        end else begin
            sync_first <= 1'b1;
            sync_ok    <= sync_first;
        end
    end

    // release count
    // only sync_ok clears the counter and the release flop. a runt on the fault
    // then either misses sync_ok or holds both cleared until a clock edge.
    assign count_done = long_hold ? (count == 10'd1023) : (count == 10'd63);

    always_ff @(posedge clk or negedge sync_ok) begin
        if (!sync_ok) begin
            count       <= 10'd0;
            release_reg <= 1'b0;
        end else if (!release_reg) begin
            count       <= count + 10'd1;
            release_reg <= count_done;
        end
    end

    assign rst_n = release_reg;

endmodule
