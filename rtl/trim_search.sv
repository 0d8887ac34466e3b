// The trim search finds, at each test temperature, the fastest trim code at which the macro still
// reads back a checkerboard and its inverse, stepping from code 7 toward 0 without wrapping.
// The final code is the slower pass's code minus one for guard. The die is flagged when a pass
// finds nothing, when no code is left for the guard, or when the final code is too slow for 6 ns
// read access. Both pass results are kept until reset, which also holds cs low.

module trim_search (
    input  logic       clk,
    input  logic       rst_n,       // asynchronous, active low; the tester releases it away from the rising edge
    input  logic       start,       // one-cycle pulse from the tester: run one pass
    input  logic       pass_hot,    // 0 cold pass, 1 hot pass; sampled with start
    input  logic [3:0] limit_code,  // slowest code at which read access meets 6 ns; 8 when no code does
    output logic       cs,          // macro pins, driven at the rising edge of clk
    output logic       we,
    output logic [5:0] addr,
    output logic [3:0] din,
    output logic [2:0] trim,
    input  logic [3:0] dout,        // macro read data, valid by the next rising edge after a read
    output logic       busy,
    output logic [2:0] cold_code,
    output logic       cold_valid,
    output logic [2:0] hot_code,
    output logic       hot_valid,
    output logic [2:0] final_code,
    output logic       final_valid,
    output logic       flag
);

    typedef enum logic [1:0] {
        IDLE,
        WRITE,
        READ,
        CHECK
    } state_t;

    state_t     state, state_next;
    logic [3:0] word, word_next;
    logic [2:0] code, code_next;
    logic       inverse, inverse_next;
    logic       hot;
    logic       error;
    logic       compare;
    logic [3:0] expected;
    logic       mismatch;
    logic       code_failed;
    logic       pass_found;
    logic       pass_empty;
    logic       cold_failed, hot_failed;

    // checkerboard word k sits at address 4k + (k mod 4)
    function automatic logic [5:0] word_address(input logic [3:0] index);
        return {index, index[1:0]};
    endfunction

    function automatic logic [3:0] word_data(input logic odd, input logic invert);
        return (odd ^ invert) ? 4'b1010 : 4'b0101;
    endfunction

    // read compare
    // In simulation an unknown dout fails the equality below and counts as a wrong read, so a
    // macro that drives X can never make a code pass.
    always_comb begin
        mismatch = compare;
        if (dout == expected)
            mismatch = 1'b0;
    end

    assign code_failed = error | mismatch;
    assign pass_found  = (state == CHECK) && !code_failed && inverse;
    assign pass_empty  = (state == CHECK) && code_failed && (code == 3'd0);

    // sequence
    always_comb begin
        state_next   = state;
        word_next    = word;
        code_next    = code;
        inverse_next = inverse;

        case (state)
            IDLE: begin
                if (start) begin
                    state_next   = WRITE;
                    word_next    = 4'd0;
                    code_next    = 3'd7;
                    inverse_next = 1'b0;
                end
            end

            WRITE: begin
                word_next = word + 4'd1;
                if (word == 4'd15)
                    state_next = READ;
            end

            READ: begin
                word_next = word + 4'd1;
                if (word == 4'd15)
                    state_next = CHECK;
            end

            CHECK: begin
                word_next = 4'd0;
                if (pass_found || pass_empty) begin
                    state_next = IDLE;
                end else if (code_failed) begin
                    state_next   = WRITE;
                    code_next    = code - 3'd1;
                    inverse_next = 1'b0;
                end else begin
                    state_next   = WRITE;
                    inverse_next = 1'b1;
                end
            end

            default: state_next = IDLE;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= IDLE;
            word    <= 4'd0;
            code    <= 3'd7;
            inverse <= 1'b0;
            hot     <= 1'b0;
        end else begin
            state   <= state_next;
            word    <= word_next;
            code    <= code_next;
            inverse <= inverse_next;
            if (state == IDLE && start)
                hot <= pass_hot;
        end
    end

    // macro pins
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cs   <= 1'b0;
            we   <= 1'b0;
            addr <= 6'd0;
            din  <= 4'd0;
            trim <= 3'd7;
        end else begin
            cs   <= (state_next == WRITE) || (state_next == READ);
            we   <= (state_next == WRITE);
            addr <= word_address(word_next);
            din  <= (state_next == WRITE) ? word_data(word_next[0], inverse_next) : 4'd0;
            trim <= code_next;
        end
    end

    // The macro takes a read at the edge after the pins show it and has dout ready by the edge
    // after that, so the expected word trails the pins by one register.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            compare  <= 1'b0;
            expected <= 4'd0;
            error    <= 1'b0;
        end else begin
            compare  <= cs && !we;
            expected <= word_data(addr[2], inverse);
            if (state == CHECK)
                error <= 1'b0;
            else if (mismatch)
                error <= 1'b1;
        end
    end

    // pass results
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cold_code   <= 3'd0;
            cold_valid  <= 1'b0;
            cold_failed <= 1'b0;
            hot_code    <= 3'd0;
            hot_valid   <= 1'b0;
            hot_failed  <= 1'b0;
        end else if (state == IDLE && start) begin
            if (pass_hot) begin
                hot_code   <= 3'd0;
                hot_valid  <= 1'b0;
                hot_failed <= 1'b0;
            end else begin
                cold_code   <= 3'd0;
                cold_valid  <= 1'b0;
                cold_failed <= 1'b0;
            end
        end else if (pass_found || pass_empty) begin
            if (hot) begin
                hot_code   <= code;
                hot_valid  <= pass_found;
                hot_failed <= pass_empty;
            end else begin
                cold_code   <= code;
                cold_valid  <= pass_found;
                cold_failed <= pass_empty;
            end
        end
    end

    assign busy = (state != IDLE);

    // final code
    logic [2:0] slower;
    logic [2:0] guarded;
    logic       both_valid;
    logic       has_guard;
    logic       fast_enough;

    assign slower      = (cold_code < hot_code) ? cold_code : hot_code;
    assign guarded     = slower - 3'd1;
    assign both_valid  = cold_valid && hot_valid;
    assign has_guard   = (slower != 3'd0);
    assign fast_enough = ({1'b0, guarded} >= limit_code);

    assign final_valid = both_valid && has_guard && fast_enough;
    assign final_code  = (both_valid && has_guard) ? guarded : 3'd0;
    assign flag        = cold_failed || hot_failed || (both_valid && !(has_guard && fast_enough));

endmodule
