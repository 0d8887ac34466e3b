// Behavioral simulation view of the arntrack macro's pins, with a settable die for trim tests.

`timescale 1ns / 1ps

module arntrack #(
    parameter real ACCESS_NS = 6.0  // clock edge to dout
) (
    input  logic       clk,
    input  logic       cs,
    input  logic       we,
    input  logic [5:0] addr,
    input  logic [3:0] din,
    output logic [3:0] dout,
    input  logic [2:0] trim,
    input  logic       wake
);

    logic [3:0] memory [0:63];

    // die
    // Every code passes until a testbench sets the die, so a plain simulation reads back what it
    // wrote at any trim code. A read at a code faster than the die's passing code returns the weak
    // cell's bit inverted, and a weak address of -1 puts such a cell in every word.
    int cold_pass    = 7;
    int hot_pass     = 7;
    bit hot          = 1'b0;
    int weak_address = -1;
    int weak_bit     = 0;

    // A pass code of -1 means that no code reads correctly at that temperature.
    task automatic set_die(input int cold_code, input int hot_code);
        cold_pass = cold_code;
        hot_pass  = hot_code;
    endtask

    task automatic set_hot(input bit value);
        hot = value;
    endtask

    task automatic set_weak_cell(input int address, input int bit_index);
        weak_address = address;
        weak_bit     = bit_index;
    endtask

    function automatic bit reads_correctly(input logic [2:0] code, input logic [5:0] address);
        if (weak_address >= 0 && address != weak_address)
            return 1'b1;
        return int'(code) <= (hot ? hot_pass : cold_pass);
    endfunction

    // power
    // A read in flight when wake falls is dropped, so dout stays unknown through sleep.
    int reads = 0;

    initial dout = 'x;

    always @(wake) begin
        if (wake !== 1'b1) begin
            reads = reads + 1;
            dout  = 'x;
        end
    end

    // access
    always @(posedge clk) begin
        if (wake === 1'b1 && cs !== 1'b0) begin
            if (cs === 1'b1 && we === 1'b1 && (^addr) !== 1'bx)
                memory[addr] = din;
            else if (cs === 1'b1 && we === 1'b0 && (^addr) !== 1'bx)
                read(memory[addr], reads_correctly(trim, addr));
            else
                corrupt();
        end
    end

    task automatic read(input logic [3:0] word, input bit correct);
        int          ticket;
        logic [3:0]  value;

        value = word;
        if ((^trim) === 1'bx)
            value = 'x;
        else if (!correct)
            value[weak_bit] = ~value[weak_bit];
        reads  = reads + 1;
        ticket = reads;
        fork
            begin
                #(ACCESS_NS);
                if (ticket == reads)
                    dout = value;
            end
        join_none
    endtask

    // An access with an unknown control or address pin may have written any word the
    // address could name, and a read returns unknown data.
    task automatic corrupt();
        logic [5:0] word_address;

        if (we !== 1'b0) begin
            for (int index = 0; index < 64; index++) begin
                word_address = index;
                if (word_address ==? addr)
                    memory[index] = 'x;
            end
        end
        if (we !== 1'b1)
            read(4'bxxxx, 1'b1);
    endtask

endmodule
