// ----------------------------------------------------------------------------
// aaf_ctrl.sv          Ready flag of the filter after settling
// ----------------------------------------------------------------------------

module aaf_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    input  logic rng,
    output logic ready
);

    localparam int COUNT_10K = 600;
    localparam int COUNT_40K = 160;

    logic       rng_meta;
    logic       rng_sync;
    logic       clear;
    logic [1:0] release_sync;
    logic       run;
    logic [9:0] count;
    logic       ready_q;
    logic       last_count;

    // ------------------------------------------------------------ range synchroniser
    // No reset, so that its release is never asynchronous. Until it has
    // caught up with rng, the mismatch holds the clear anyway.
    always_ff @(posedge clk) begin
        rng_meta <= rng;
        rng_sync <= rng_meta;
    end

    // ------------------------------------------------------------ clear
    // Any rng edge asserts the clear at once through the mismatch, and a
    // glitch shorter than a clock period still empties the release
    // synchroniser, so the count restarts.
    assign clear = !rst_n || pd || (rng != rng_sync);

    always_ff @(posedge clk or posedge clear) begin
        if (clear)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    assign run = release_sync[1];

    // ------------------------------------------------------------ count
    assign last_count = rng_sync ? (count == 10'(COUNT_40K - 1))
                                 : (count == 10'(COUNT_10K - 1));

    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            count   <= '0;
            ready_q <= 1'b0;
        end else if (!ready_q) begin
            if (last_count)
                ready_q <= 1'b1;
            else
                count <= count + 10'd1;
        end
    end

    // The register falls only after the release synchroniser has, so the
    // output is gated by the clear as well.
    assign ready = ready_q && !clear;

endmodule
