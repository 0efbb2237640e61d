// ==================================================================================================
// testreg.sv -- test register: five-bit serial register, TEST-gated outputs
// ==================================================================================================
// Boarec test register.
//
// Five-bit serial register, shifted on the rising edge of SCK from SDI while TEST is high, and held
// cleared (asynchronously) while TEST is low. Every output is gated by TEST as well, so with TEST low
// the loop is closed whatever the flip-flops hold.
//
// Serial order (first bit shifted in ends in r[4]):
//   r[4] open   : disables the error amplifier's output stage (OPEN)
//   r[3] force  : with open, puts VFORCE on VT (FORCE)
//   r[2] sense  : enables the sense mux
//   r[1:0] sel  : 0 VT, 1 VFB, 2 VBN, 3 VA (one-hot SEL_* only with TEST and sense)
// SDO is r[4] gated by TEST, as every output, so a tester can read the register back.
module testreg (
    input  logic TEST,
    input  logic SCK,
    input  logic SDI,
    output logic SDO,
    output logic OPEN,
    output logic FORCE,
    output logic SEL_VT,
    output logic SEL_VFB,
    output logic SEL_VBN,
    output logic SEL_VA
);
    logic [4:0] r;

    always_ff @(posedge SCK or negedge TEST) begin
        if (!TEST) r <= '0;
        else       r <= {r[3:0], SDI};
    end

    logic sense_on;
    assign sense_on = TEST & r[2];

    assign SDO     = TEST & r[4];   // gated as every output: 0 with TEST low even before any clear event
    assign OPEN    = TEST & r[4];
    assign FORCE   = TEST & r[4] & r[3];
    assign SEL_VT  = sense_on & (r[1:0] == 2'd0);
    assign SEL_VFB = sense_on & (r[1:0] == 2'd1);
    assign SEL_VBN = sense_on & (r[1:0] == 2'd2);
    assign SEL_VA  = sense_on & (r[1:0] == 2'd3);
endmodule
