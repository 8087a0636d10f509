module preset (input logic clk, output logic [1:0] state);
    logic [1:0] next = 2'b01;  // a value at time zero
    // initial in a comment is not code
    initial state = 2'b00;
    always_ff @(posedge clk) state <= next;
endmodule
