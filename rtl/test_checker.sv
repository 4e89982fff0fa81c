// PRBS7 test checker

module test_checker (
    input  logic       RCLK,
    input  logic       RSTN,
    input  logic       TM,
    input  logic       DOUT,
    output logic       LOCK,
    output logic [7:0] ERRCNT
);

    localparam int WAIT_EDGES = 32;
    localparam int SEED_BITS = 7;

    typedef enum logic [1:0] {WAIT, SEED, CHECK} state_t;

    logic       clear_n;
    logic [1:0] release_sync;
    logic       run;
    state_t     state;
    logic [5:0] edge_count;
    logic [2:0] seed_count;
    logic [6:0] prbs;
    logic       expected;

    // Clear on reset or with TM low
    assign clear_n = RSTN & TM;

    // Release the clear on RCLK, since TM and RSTN are not timed to it
    always_ff @(posedge RCLK or negedge clear_n) begin
        if (!clear_n) release_sync <= '0;
        else          release_sync <= {release_sync[0], 1'b1};
    end
    assign run = release_sync[1];

    // Next bit of x^7 + x^6 + 1
    assign expected = prbs[6] ^ prbs[5];

    // Wait, seed, then free-run
    // The register shifts DOUT in while seeding and keeps the last seven bits, so an
    // all-zero window (DOUT stuck at 0) never seeds and LOCK stays low.
    always_ff @(posedge RCLK or negedge clear_n) begin
        if (!clear_n) begin
            state      <= WAIT;
            edge_count <= '0;
            seed_count <= '0;
            prbs       <= '0;
            LOCK       <= 1'b0;
            ERRCNT     <= '0;
        end else if (run) begin
            case (state)
                WAIT: begin
                    edge_count <= edge_count + 1'b1;
                    if (edge_count == WAIT_EDGES - 1) state <= SEED;
                end
                SEED: begin
                    prbs <= {prbs[5:0], DOUT};
                    if (seed_count != SEED_BITS) seed_count <= seed_count + 1'b1;
                    if (seed_count == SEED_BITS && prbs != '0) begin
                        prbs  <= {prbs[5:0], expected};
                        LOCK  <= 1'b1;
                        state <= CHECK;
                        if (DOUT != expected && ERRCNT != 8'hff) ERRCNT <= ERRCNT + 1'b1;
                    end
                end
                CHECK: begin
                    prbs <= {prbs[5:0], expected};
                    if (DOUT != expected && ERRCNT != 8'hff) ERRCNT <= ERRCNT + 1'b1;
                end
                default: state <= WAIT;
            endcase
        end
    end

endmodule
