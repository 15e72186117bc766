// Routed block of the mirror adders

module capreg_mfa (
    input  wire       CLK,
    input  wire [7:0] A,
    input  wire [7:0] B,
    input  wire       CI,
    input  wire       SAVE,
    input  wire       SLEEP,
    output wire [7:0] S,
    output wire       CO
);

    wire [7:0] a_q;
    wire [7:0] b_q;
    wire [8:0] carry;
    wire [7:0] sum;
    wire       save_kept;

    // Operand and carry-in registers
    sky130_fd_sc_hd__dfxtp_1 a_reg_0 (.CLK(CLK), .D(A[0]), .Q(a_q[0]));
    sky130_fd_sc_hd__dfxtp_1 a_reg_1 (.CLK(CLK), .D(A[1]), .Q(a_q[1]));
    sky130_fd_sc_hd__dfxtp_1 a_reg_2 (.CLK(CLK), .D(A[2]), .Q(a_q[2]));
    sky130_fd_sc_hd__dfxtp_1 a_reg_3 (.CLK(CLK), .D(A[3]), .Q(a_q[3]));
    sky130_fd_sc_hd__dfxtp_1 a_reg_4 (.CLK(CLK), .D(A[4]), .Q(a_q[4]));
    sky130_fd_sc_hd__dfxtp_1 a_reg_5 (.CLK(CLK), .D(A[5]), .Q(a_q[5]));
    sky130_fd_sc_hd__dfxtp_1 a_reg_6 (.CLK(CLK), .D(A[6]), .Q(a_q[6]));
    sky130_fd_sc_hd__dfxtp_1 a_reg_7 (.CLK(CLK), .D(A[7]), .Q(a_q[7]));

    sky130_fd_sc_hd__dfxtp_1 b_reg_0 (.CLK(CLK), .D(B[0]), .Q(b_q[0]));
    sky130_fd_sc_hd__dfxtp_1 b_reg_1 (.CLK(CLK), .D(B[1]), .Q(b_q[1]));
    sky130_fd_sc_hd__dfxtp_1 b_reg_2 (.CLK(CLK), .D(B[2]), .Q(b_q[2]));
    sky130_fd_sc_hd__dfxtp_1 b_reg_3 (.CLK(CLK), .D(B[3]), .Q(b_q[3]));
    sky130_fd_sc_hd__dfxtp_1 b_reg_4 (.CLK(CLK), .D(B[4]), .Q(b_q[4]));
    sky130_fd_sc_hd__dfxtp_1 b_reg_5 (.CLK(CLK), .D(B[5]), .Q(b_q[5]));
    sky130_fd_sc_hd__dfxtp_1 b_reg_6 (.CLK(CLK), .D(B[6]), .Q(b_q[6]));
    sky130_fd_sc_hd__dfxtp_1 b_reg_7 (.CLK(CLK), .D(B[7]), .Q(b_q[7]));

    sky130_fd_sc_hd__dfxtp_1 ci_reg (.CLK(CLK), .D(CI), .Q(carry[0]));

    // Ripple-carry adder, x2 drive on the last bit
    kimira__mfa_1 add_0 (.A(a_q[0]), .B(b_q[0]), .CIN(carry[0]), .COUT(carry[1]), .SUM(sum[0]));
    kimira__mfa_1 add_1 (.A(a_q[1]), .B(b_q[1]), .CIN(carry[1]), .COUT(carry[2]), .SUM(sum[1]));
    kimira__mfa_1 add_2 (.A(a_q[2]), .B(b_q[2]), .CIN(carry[2]), .COUT(carry[3]), .SUM(sum[2]));
    kimira__mfa_1 add_3 (.A(a_q[3]), .B(b_q[3]), .CIN(carry[3]), .COUT(carry[4]), .SUM(sum[3]));
    kimira__mfa_1 add_4 (.A(a_q[4]), .B(b_q[4]), .CIN(carry[4]), .COUT(carry[5]), .SUM(sum[4]));
    kimira__mfa_1 add_5 (.A(a_q[5]), .B(b_q[5]), .CIN(carry[5]), .COUT(carry[6]), .SUM(sum[5]));
    kimira__mfa_1 add_6 (.A(a_q[6]), .B(b_q[6]), .CIN(carry[6]), .COUT(carry[7]), .SUM(sum[6]));
    kimira__mfa_2 add_7 (.A(a_q[7]), .B(b_q[7]), .CIN(carry[7]), .COUT(carry[8]), .SUM(sum[7]));

    // SAVE reaches the flops through an always-on buffer, so that no load of it sits on the switched rail
    kimira__aobuf_1 save_buffer (.A(SAVE), .X(save_kept));

    // Result registers, which keep their state on KAPWR while SAVE is high
    kimira__rdfxtp_1 s_reg_0 (.CLK(CLK), .D(sum[0]), .SAVE(save_kept), .Q(S[0]));
    kimira__rdfxtp_1 s_reg_1 (.CLK(CLK), .D(sum[1]), .SAVE(save_kept), .Q(S[1]));
    kimira__rdfxtp_1 s_reg_2 (.CLK(CLK), .D(sum[2]), .SAVE(save_kept), .Q(S[2]));
    kimira__rdfxtp_1 s_reg_3 (.CLK(CLK), .D(sum[3]), .SAVE(save_kept), .Q(S[3]));
    kimira__rdfxtp_1 s_reg_4 (.CLK(CLK), .D(sum[4]), .SAVE(save_kept), .Q(S[4]));
    kimira__rdfxtp_1 s_reg_5 (.CLK(CLK), .D(sum[5]), .SAVE(save_kept), .Q(S[5]));
    kimira__rdfxtp_1 s_reg_6 (.CLK(CLK), .D(sum[6]), .SAVE(save_kept), .Q(S[6]));
    kimira__rdfxtp_1 s_reg_7 (.CLK(CLK), .D(sum[7]), .SAVE(save_kept), .Q(S[7]));

    kimira__rdfxtp_1 co_reg (.CLK(CLK), .D(carry[8]), .SAVE(save_kept), .Q(CO));

    // Header switches, which join VDD to VDD until the block has its island
    kimira__hdr_1 switch_1 (.SLEEP(SLEEP));
    kimira__hdr_2 switch_2 (.SLEEP(SLEEP));

endmodule
