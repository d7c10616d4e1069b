module fracn_regs (
    input  logic        clk_ref,
    input  logic        rst_n,

    // APB
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,

    // from the sequencer
    input  logic [3:0]  state,
    input  logic        busy,
    input  logic        quiet,
    input  logic        lock,
    input  logic        lol,
    input  logic        search_fail,
    input  logic        cal_fail,
    input  logic [3:0]  band,
    input  logic [3:0]  icp,
    input  logic [4:0]  skew,
    input  logic [9:0]  gain,

    // to the sequencer and the outputs
    output logic        enable,
    output logic        fallback,
    output logic        lms_en,
    output logic        bwcal_en,
    output logic        manual,
    output logic        start,
    output logic [4:0]  nint,
    output logic [15:0] nfrac,
    output logic [3:0]  mu,
    output logic [2:0]  trim_default,
    output logic [47:0] trim_table,
    output logic        band_we,
    output logic        icp_we,
    output logic        skew_we,
    output logic        gain_we,
    output logic        lol_clear
);

    `include "fracn_trim_table.svh"

    localparam logic [7:0] CTRL         = 8'h00;
    localparam logic [7:0] NINT         = 8'h01;
    localparam logic [7:0] NFRAC        = 8'h02;
    localparam logic [7:0] STATUS       = 8'h03;
    localparam logic [7:0] BAND         = 8'h04;
    localparam logic [7:0] ICP          = 8'h05;
    localparam logic [7:0] DTC_GAIN     = 8'h06;
    localparam logic [7:0] LMS_MU       = 8'h07;
    localparam logic [7:0] TRIM_DEFAULT = 8'h08;
    localparam logic [7:0] SKEW         = 8'h09;

    localparam logic [15:0] NINT_MIN = 16'd16;
    localparam logic [15:0] NINT_MAX = 16'd24;
    localparam logic [15:0] GAIN_MIN = 16'd32;
    localparam logic [15:0] GAIN_MAX = 16'd956;

    assign pready = 1'b1;

    logic write;
    logic trim_address;
    assign write        = psel && penable && pwrite;
    assign trim_address = paddr[7:4] == 4'h1;

    // a write that is refused leaves every register as it was and sets werr
    logic accept;
    logic start_request;
    logic start_ok;
    logic channel_ok;
    logic werr;
    logic ctrl_fits;
    logic [3:0] trim_index;
    assign ctrl_fits  = pwdata[15:6] == '0;
    assign trim_index = paddr[3:0];

    assign channel_ok    = nint < 5'd24 || nfrac == '0;
    assign start_request = paddr == CTRL && pwdata[1];
    assign start_ok      = pwdata[0] && !busy && channel_ok;

    always_comb begin
        accept = 1'b0;
        if (trim_address) begin
            accept = quiet && pwdata <= 16'd7;
        end else begin
            case (paddr)
                CTRL:         accept = ctrl_fits && (!start_request || start_ok);
                NINT:         accept = !busy && pwdata >= NINT_MIN && pwdata <= NINT_MAX;
                NFRAC:        accept = !busy;
                STATUS:       accept = 1'b1;
                BAND, ICP:    accept = quiet && pwdata <= 16'd15;
                DTC_GAIN:     accept = quiet && pwdata >= GAIN_MIN && pwdata <= GAIN_MAX;
                LMS_MU:       accept = !busy && pwdata <= 16'd15;
                TRIM_DEFAULT: accept = quiet && pwdata <= 16'd7;
                SKEW:         accept = quiet && pwdata <= 16'd31;
                default:      accept = 1'b0;
            endcase
        end
    end

    logic accepted;
    assign accepted  = write && accept;
    assign band_we   = accepted && paddr == BAND;
    assign icp_we    = accepted && paddr == ICP;
    assign skew_we   = accepted && paddr == SKEW;
    assign gain_we   = accepted && paddr == DTC_GAIN;
    assign lol_clear = accepted && paddr == STATUS && pwdata[1];

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            enable       <= 1'b0;
            fallback     <= 1'b0;
            lms_en       <= 1'b0;
            bwcal_en     <= 1'b0;
            manual       <= 1'b0;
            start        <= 1'b0;
            nint         <= 5'd20;
            nfrac        <= '0;
            mu           <= 4'd8;
            trim_default <= 3'd4;
            trim_table   <= TRIM_RESET;
            werr         <= 1'b0;
        end else begin
            start <= accepted && start_request;
            if (write && !accept) werr <= 1'b1;
            else if (accepted && paddr == STATUS && pwdata[5]) werr <= 1'b0;

            if (accepted) begin
                if (trim_address) begin
                    trim_table[3 * trim_index +: 3] <= pwdata[2:0];
                end else begin
                    case (paddr)
                        CTRL: begin
                            enable   <= pwdata[0];
                            fallback <= pwdata[2];
                            lms_en   <= pwdata[3];
                            bwcal_en <= pwdata[4];
                            manual   <= pwdata[5];
                        end
                        NINT:         nint         <= pwdata[4:0];
                        NFRAC:        nfrac        <= pwdata;
                        LMS_MU:       mu           <= pwdata[3:0];
                        TRIM_DEFAULT: trim_default <= pwdata[2:0];
                        default: ;
                    endcase
                end
            end
        end
    end

    // read back; reserved addresses read 0
    logic [15:0] read_value;

    always_comb begin
        read_value = '0;
        if (trim_address) begin
            read_value = {13'd0, trim_table[3 * trim_index +: 3]};
        end else begin
            case (paddr)
                CTRL:         read_value = {10'd0, manual, bwcal_en, lms_en, fallback, 1'b0, enable};
                NINT:         read_value = {11'd0, nint};
                NFRAC:        read_value = nfrac;
                STATUS:       read_value = {4'd0, state, 2'd0, werr, busy, cal_fail, search_fail, lol, lock};
                BAND:         read_value = {12'd0, band};
                ICP:          read_value = {12'd0, icp};
                DTC_GAIN:     read_value = {6'd0, gain};
                LMS_MU:       read_value = {12'd0, mu};
                TRIM_DEFAULT: read_value = {13'd0, trim_default};
                SKEW:         read_value = {11'd0, skew};
                default:      read_value = '0;
            endcase
        end
    end

    assign prdata = psel && !pwrite ? read_value : '0;

endmodule
