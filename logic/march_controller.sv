// March C- self-test controller for the preserve-sram macro, one operation a cycle.
`timescale 1ns / 1ps

module march_controller #(
    parameter int ADDR_BITS = 5,
    parameter int WIDTH = 8
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 start,       // begins a test when idle or done
    input  logic [WIDTH-1:0]     q,           // macro output, sampled at the end of a read cycle
    output logic [ADDR_BITS-1:0] addr,
    output logic [WIDTH-1:0]     data,
    output logic                 we,
    output logic                 busy,
    output logic                 done,
    output logic                 pass,
    output logic [ADDR_BITS-1:0] fail_addr,   // first failing read
    output logic [2:0]           fail_element,
    output logic [7:0]           fail_count   // failing reads, saturating
);

    // ELEMENTS
    // 0 up(w0), 1 up(r0,w1), 2 up(r1,w0), 3 down(r0,w1), 4 down(r1,w0), 5 up(r0)
    localparam logic [2:0] LAST_ELEMENT = 3'd5;
    localparam logic [ADDR_BITS-1:0] TOP = {ADDR_BITS{1'b1}};

    logic [2:0] element;
    logic       second;  // the write of a read-write element

    logic element_down, element_reads, element_writes, read_value;
    always_comb begin
        element_down   = (element == 3'd3) || (element == 3'd4);
        element_reads  = (element != 3'd0);
        element_writes = (element != LAST_ELEMENT);
        read_value     = (element == 3'd2) || (element == 3'd4);
    end

    logic operation_read, operation_last, element_end;
    always_comb begin
        operation_read = element_reads && !second;
        operation_last = !element_reads || !element_writes || second;
        element_end    = operation_last && (element_down ? (addr == '0) : (addr == TOP));
    end

    // OPERATION
    always_comb begin
        we   = busy && !operation_read;
        data = {WIDTH{element == 3'd0 ? 1'b0 : !read_value}};
    end

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy    <= 1'b0;
            done    <= 1'b0;
            element <= 3'd0;
            second  <= 1'b0;
            addr    <= '0;
        end else if (!busy) begin
            if (start) begin
                busy    <= 1'b1;
                done    <= 1'b0;
                element <= 3'd0;
                second  <= 1'b0;
                addr    <= '0;
            end
        end else if (element_end) begin
            second <= 1'b0;
            if (element == LAST_ELEMENT) begin
                busy <= 1'b0;
                done <= 1'b1;
                addr <= '0;
            end else begin
                element <= element + 3'd1;
                addr    <= (element == 3'd2 || element == 3'd3) ? TOP : '0;
            end
        end else if (operation_last) begin
            second <= 1'b0;
            addr   <= element_down ? addr - 1'b1 : addr + 1'b1;
        end else begin
            second <= 1'b1;
        end
    end

    // COMPARE
    // Q of a read is valid at the edge that ends its cycle, which is the edge that moves on.
    logic mismatch;
    always_comb mismatch = busy && operation_read && (q !== {WIDTH{read_value}});

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fail_count   <= '0;
            fail_addr    <= '0;
            fail_element <= '0;
        end else if (!busy && start) begin
            fail_count   <= '0;
            fail_addr    <= '0;
            fail_element <= '0;
        end else if (mismatch) begin
            if (fail_count == '0) begin
                fail_addr    <= addr;
                fail_element <= element;
            end
            if (fail_count != '1)
                fail_count <= fail_count + 8'd1;
        end
    end

    always_comb pass = done && (fail_count == '0);

endmodule
