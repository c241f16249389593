// Register block of the MDLL controller, one read and one write port on REF.
// A write to an unknown address, to a read-only register, or one that sets a bit
// of a read-only or reserved field is refused whole and raises reg_err, as does a
// read of an unknown address. reg_err and reg_rdata hold until the next access.

`timescale 1ps / 1ps

module mdll_regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       reg_wr,
    input  logic       reg_rd,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    output logic       reg_err,

    input  logic       lock,
    input  logic       ready,
    input  logic       cal_fail,
    input  logic       lol,
    input  logic       tracking,
    input  logic [2:0] phase,
    input  logic [4:0] band,
    input  logic [6:0] fine,
    input  logic [4:0] dcc,
    input  logic [6:0] carry_up,
    input  logic [6:0] carry_down,
    input  logic       known_up,
    input  logic       known_down,
    input  logic       watchdog_expired,
    input  logic       watchdog_fail,

    output logic       lol_clear,
    output logic       override,
    output logic       duty_enable,
    output logic [4:0] band_override,
    output logic [6:0] fine_override,
    output logic [3:0] bias,
    output logic [7:0] settle_cold,
    output logic [7:0] settle_exit,
    output logic [4:0] dcc_manual
);

    localparam logic [3:0] STATUS        = 4'h0;
    localparam logic [3:0] BAND          = 4'h1;
    localparam logic [3:0] FINE          = 4'h2;
    localparam logic [3:0] CONTROL       = 4'h3;
    localparam logic [3:0] BAND_OVERRIDE = 4'h4;
    localparam logic [3:0] FINE_OVERRIDE = 4'h5;
    localparam logic [3:0] BIAS          = 4'h6;
    localparam logic [3:0] SETTLE_COLD   = 4'h7;
    localparam logic [3:0] SETTLE_EXIT   = 4'h8;
    localparam logic [3:0] DCC           = 4'h9;
    localparam logic [3:0] DCC_MANUAL    = 4'hA;
    localparam logic [3:0] SEQUENCE      = 4'hB;
    localparam logic [3:0] CARRY_UP      = 4'hC;
    localparam logic [3:0] CARRY_DOWN    = 4'hD;

    logic       known;
    logic [7:0] writable;
    logic [7:0] read_value;
    logic       write_ok;

    // Address decode
    always_comb begin
        known    = 1'b1;
        writable = 8'h00;
        case (reg_addr)
            STATUS:        writable = 8'h08;
            BAND:          writable = 8'h00;
            FINE:          writable = 8'h00;
            CONTROL:       writable = 8'h03;
            BAND_OVERRIDE: writable = 8'h1f;
            FINE_OVERRIDE: writable = 8'h7f;
            BIAS:          writable = 8'h0f;
            SETTLE_COLD:   writable = 8'hff;
            SETTLE_EXIT:   writable = 8'hff;
            DCC:           writable = 8'h00;
            DCC_MANUAL:    writable = 8'h1f;
            SEQUENCE:      writable = 8'h00;
            CARRY_UP:      writable = 8'h00;
            CARRY_DOWN:    writable = 8'h00;
            default:       known    = 1'b0;
        endcase
    end

    always_comb begin
        case (reg_addr)
            STATUS:        read_value = {phase, tracking, lol, cal_fail, ready, lock};
            BAND:          read_value = {3'b000, band};
            FINE:          read_value = {1'b0, fine};
            CONTROL:       read_value = {6'b000000, duty_enable, override};
            BAND_OVERRIDE: read_value = {3'b000, band_override};
            FINE_OVERRIDE: read_value = {1'b0, fine_override};
            BIAS:          read_value = {4'b0000, bias};
            SETTLE_COLD:   read_value = settle_cold;
            SETTLE_EXIT:   read_value = settle_exit;
            DCC:           read_value = {3'b000, dcc};
            DCC_MANUAL:    read_value = {3'b000, dcc_manual};
            SEQUENCE:      read_value = {4'b0000, known_down, known_up, watchdog_fail, watchdog_expired};
            CARRY_UP:      read_value = {1'b0, carry_up};
            CARRY_DOWN:    read_value = {1'b0, carry_down};
            default:       read_value = 8'h00;
        endcase
    end

    // A read-only register has no writable bit, so any write to it is refused
    assign write_ok  = known && writable != 8'h00 && (reg_wdata & ~writable) == 8'h00;
    assign lol_clear = reg_wr && write_ok && reg_addr == STATUS && reg_wdata[3];

    // Writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            override      <= 1'b0;
            duty_enable   <= 1'b1;
            band_override <= 5'd16;
            fine_override <= 7'd64;
            bias          <= 4'd8;
            settle_cold   <= 8'd16;
            settle_exit   <= 8'd8;
            dcc_manual    <= 5'd16;
        end else if (reg_wr && write_ok) begin
            case (reg_addr)
                CONTROL:       {duty_enable, override} <= reg_wdata[1:0];
                BAND_OVERRIDE: band_override <= reg_wdata[4:0];
                FINE_OVERRIDE: fine_override <= reg_wdata[6:0];
                BIAS:          bias          <= reg_wdata[3:0];
                SETTLE_COLD:   settle_cold   <= reg_wdata;
                SETTLE_EXIT:   settle_exit   <= reg_wdata;
                DCC_MANUAL:    dcc_manual    <= reg_wdata[4:0];
                default: ;
            endcase
        end
    end

    // Read data and error flag
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= '0;
            reg_err   <= 1'b0;
        end else if (reg_wr || reg_rd) begin
            reg_err <= (reg_wr && !write_ok) || (reg_rd && !known);
            if (reg_rd)
                reg_rdata <= read_value;
        end
    end

endmodule
