// ============================================================================
//  grolen_bist.sv  March C- self-test controller for the Grolen macro
// ============================================================================

module grolen_bist (
    input  logic       clk,
    input  logic       reset,

    // functional access
    input  logic       en,
    input  logic       we,
    input  logic [4:0] address,
    input  logic [7:0] data,

    // macro pins
    output logic       macro_en,
    output logic       macro_we,
    output logic [4:0] macro_address,
    output logic [7:0] macro_data,
    input  logic [7:0] macro_q,

    // self-test
    input  logic       bist_start,
    output logic       bist_busy,
    output logic       bist_done,
    output logic       bist_fail,
    output logic [4:0] bist_fail_address,
    output logic [1:0] bist_fail_background
);

    // ------------------------------------------------------------------------
    //  March C- elements and data backgrounds
    // ------------------------------------------------------------------------
    // 0 up(w0)  1 up(r0,w1)  2 up(r1,w0)  3 down(r0,w1)  4 down(r1,w0)  5 up(r0)

    localparam logic [2:0] LAST_ELEMENT    = 3'd5;
    localparam logic [1:0] LAST_BACKGROUND = 2'd3;

    function automatic logic [7:0] background_word(input logic [1:0] index);
        case (index)
            2'd0:    background_word = 8'h00;
            2'd1:    background_word = 8'h55;
            2'd2:    background_word = 8'h33;
            default: background_word = 8'h0F;
        endcase
    endfunction

    function automatic logic is_descending(input logic [2:0] index);
        is_descending = (index == 3'd3) || (index == 3'd4);
    endfunction

    // ------------------------------------------------------------------------
    //  State
    // ------------------------------------------------------------------------

    logic       start_previous;
    logic       running;
    logic [2:0] element;
    logic       phase;
    logic [4:0] step_address;
    logic [1:0] background;

    logic       compare_valid;
    logic       compare_invert;
    logic [4:0] compare_address;
    logic [1:0] compare_background;

    // ------------------------------------------------------------------------
    //  Current operation
    // ------------------------------------------------------------------------

    logic       two_operations;
    logic       operation_write;
    logic       invert;
    logic       descending;
    logic       last_operation;
    logic       last_address;
    logic [7:0] pattern;
    logic [7:0] expected;
    logic       start;

    always_comb begin
        two_operations  = (element != 3'd0) && (element != LAST_ELEMENT);
        operation_write = (element == 3'd0) || phase;
        if (operation_write)
            invert = (element == 3'd1) || (element == 3'd3);
        else
            invert = (element == 3'd2) || (element == 3'd4);
        descending     = is_descending(element);
        last_operation = !two_operations || phase;
        last_address   = descending ? (step_address == 5'd0) : (step_address == 5'd31);
        pattern        = background_word(background) ^ {8{invert}};
        expected       = background_word(compare_background) ^ {8{compare_invert}};
        start          = bist_start && !start_previous && !bist_busy;
    end

    assign bist_busy = running || compare_valid;

    // ------------------------------------------------------------------------
    //  Sequencer
    // ------------------------------------------------------------------------

    always_ff @(posedge clk) begin
        if (reset) begin
            running      <= 1'b0;
            element      <= 3'd0;
            phase        <= 1'b0;
            step_address <= 5'd0;
            background   <= 2'd0;
        end else if (start) begin
            running      <= 1'b1;
            element      <= 3'd0;
            phase        <= 1'b0;
            step_address <= 5'd0;
            background   <= 2'd0;
        end else if (running) begin
            if (!last_operation) begin
                phase <= 1'b1;
            end else begin
                phase <= 1'b0;
                if (!last_address) begin
                    step_address <= descending ? step_address - 5'd1 : step_address + 5'd1;
                end else if (element != LAST_ELEMENT) begin
                    element      <= element + 3'd1;
                    step_address <= is_descending(element + 3'd1) ? 5'd31 : 5'd0;
                end else begin
                    element      <= 3'd0;
                    step_address <= 5'd0;
                    background   <= background + 2'd1;
                    if (background == LAST_BACKGROUND)
                        running <= 1'b0;
                end
            end
        end
    end

    // ------------------------------------------------------------------------
    //  Read compare
    // ------------------------------------------------------------------------
    // The macro registers a read at the edge after it is driven and has Q
    // valid 5 ns later, so the expected word is carried one cycle and
    // compared at the following edge.

    always_ff @(posedge clk) begin
        if (reset) begin
            start_previous       <= 1'b0;
            compare_valid        <= 1'b0;
            compare_invert       <= 1'b0;
            compare_address      <= 5'd0;
            compare_background   <= 2'd0;
            bist_done            <= 1'b0;
            bist_fail            <= 1'b0;
            bist_fail_address    <= 5'd0;
            bist_fail_background <= 2'd0;
        end else begin
            start_previous     <= bist_start;
            compare_valid      <= running && !operation_write;
            compare_invert     <= invert;
            compare_address    <= step_address;
            compare_background <= background;

            if (start) begin
                bist_done            <= 1'b0;
                bist_fail            <= 1'b0;
                bist_fail_address    <= 5'd0;
                bist_fail_background <= 2'd0;
            end else if (compare_valid) begin
                if (!running)
                    bist_done <= 1'b1;

                // Case inequality, so that an X or Z on Q fails in simulation
                // instead of leaving the if untaken. Synthesis reads it as !=.
                if (macro_q !== expected && !bist_fail) begin
                    bist_fail            <= 1'b1;
                    bist_fail_address    <= compare_address;
                    bist_fail_background <= compare_background;
                end
            end
        end
    end

    // ------------------------------------------------------------------------
    //  Macro input mux
    // ------------------------------------------------------------------------

    assign macro_en      = running ? 1'b1            : en;
    assign macro_we      = running ? operation_write : we;
    assign macro_address = running ? step_address    : address;
    assign macro_data    = running ? pattern         : data;

endmodule
