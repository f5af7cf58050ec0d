// Controller inside the start-up model: APB master, scenario and status log

`timescale 1ns/1ps

module fukal_cosim (
    input  wire [2:0]  din,
    output wire [12:0] dout
);

    wire clk_ctl = din[2];
    wire fdiv = din[1];
    wire inwin = din[0];

    reg         pclk = 1'b0;
    reg         presetn = 1'b1;
    reg         psel = 1'b0;
    reg         penable = 1'b0;
    reg         pwrite = 1'b0;
    reg  [4:0]  paddr = 5'd0;
    reg  [31:0] pwdata = 32'd0;
    wire [31:0] prdata;
    wire        pready, pslverr;
    wire        en_bias, en_vco, en_cp, preset;
    wire [3:0]  band;
    wire [1:0]  s, icp;

    // macro faults that a scenario may put in
    reg         pump_dead = 1'b0;
    reg         reference_stopped = 1'b0;

    fukal_ctrl dut (
        .pclk(pclk), .presetn(presetn), .psel(psel), .penable(penable), .pwrite(pwrite),
        .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .clk_ctl(clk_ctl), .fdiv(fdiv), .inwin(inwin),
        .en_bias(en_bias), .en_vco(en_vco), .en_cp(en_cp), .preset(preset),
        .band(band), .s(s), .icp(icp)
    );

    assign dout = {reference_stopped, en_bias, en_vco, en_cp && !pump_dead, preset,
                   band, s, icp};

    // 50 MHz PCLK
    always #10 pclk = ~pclk;

    integer log_file = 0;
    reg [31:0] last_status = 32'hxxxxxxxx;
    reg [31:0] last_band = 32'hxxxxxxxx;
    reg [31:0] last_count = 32'hxxxxxxxx;
    reg [31:0] value;

    // bus cycles
    task apb_write(input [4:0] address, input [31:0] data);
        begin
            @(posedge pclk);
            psel <= 1'b1; pwrite <= 1'b1; paddr <= address; pwdata <= data;
            @(posedge pclk);
            penable <= 1'b1;
            @(posedge pclk);
            psel <= 1'b0; penable <= 1'b0; pwrite <= 1'b0;
            $fdisplay(log_file, "write %0.3f %02x %08x", $realtime, address, data); $fflush(log_file);
        end
    endtask

    task apb_read(input [4:0] address, output [31:0] data);
        begin
            @(posedge pclk);
            psel <= 1'b1; pwrite <= 1'b0; paddr <= address;
            @(posedge pclk);
            penable <= 1'b1;
            @(posedge pclk);
            data = prdata;
            psel <= 1'b0; penable <= 1'b0;
        end
    endtask

    // one round of status reads, logged when a value changes
    task poll;
        begin
            apb_read(5'h08, value);
            if (value !== last_status) begin
                $fdisplay(log_file, "status %0.3f %08x", $realtime, value); $fflush(log_file);
                last_status = value;
            end
            apb_read(5'h04, value);
            if (value !== last_band) begin
                $fdisplay(log_file, "band %0.3f %08x", $realtime, value); $fflush(log_file);
                last_band = value;
            end
            apb_read(5'h0c, value);
            if (value !== last_count) begin
                $fdisplay(log_file, "count %0.3f %08x", $realtime, value); $fflush(log_file);
                last_count = value;
            end
        end
    endtask

    task poll_until(input real time_ns);
        begin
            while ($realtime < time_ns)
                poll;
        end
    endtask

    task poll_for_state(input [2:0] state, input real limit_ns);
        begin
            while (last_status[2:0] !== state && $realtime < limit_ns)
                poll;
        end
    endtask

    task poll_for_lock(input real limit_ns);
        begin
            while (last_status[5] !== 1'b1 && $realtime < limit_ns)
                poll;
        end
    endtask

`ifdef FUKAL_FIRMWARE
    // C bring-up routine as the bus master, one bus operation a step
    localparam integer FIRMWARE_STEP_LIMIT = 100000;
    reg [31:0] firmware_operation, firmware_address, firmware_data, firmware_read;
    integer    firmware_steps;

    task firmware_bring_up(input integer n, input integer icp, input integer auto_recal);
        begin
            $fdisplay(log_file, "firmware_call %0.3f %0x %0x %0x", $realtime, n, icp, auto_recal);
            $fflush(log_file);
            $fukal_firmware_begin(n, icp, auto_recal);
            firmware_read = 32'd0;
            firmware_operation = 32'd0;
            firmware_steps = 0;
            while (firmware_operation != 32'd4 && firmware_steps < FIRMWARE_STEP_LIMIT) begin
                $fukal_firmware_step(firmware_read, firmware_operation, firmware_address,
                                     firmware_data);
                firmware_steps = firmware_steps + 1;
                if ((firmware_operation == 32'd1 || firmware_operation == 32'd2)
                    && (firmware_address > 32'h10 || firmware_address[1:0] != 2'b00)) begin
                    $fdisplay(log_file, "firmware_bad_address %0.3f %08x", $realtime,
                              firmware_address);
                    firmware_operation = 32'd0;
                end
                case (firmware_operation)
                    32'd1: begin
                        apb_read(firmware_address[4:0], firmware_read);
                        $fdisplay(log_file, "firmware_read %0.3f %02x %08x", $realtime,
                                  firmware_address, firmware_read);
                        if (firmware_address == 32'h08 && firmware_read !== last_status) begin
                            $fdisplay(log_file, "status %0.3f %08x", $realtime, firmware_read);
                            last_status = firmware_read;
                        end
                    end
                    32'd2: apb_write(firmware_address[4:0], firmware_data);
                    32'd3: begin
                        $fdisplay(log_file, "firmware_wait %0.3f %0x", $realtime, firmware_data);
                        #(firmware_data * 1000.0);
                    end
                    32'd4: $fdisplay(log_file, "firmware_done %0.3f %0x", $realtime, firmware_data);
                    default: begin
                        $fdisplay(log_file, "firmware_stopped %0.3f %0x", $realtime,
                                  firmware_operation);
                        firmware_steps = FIRMWARE_STEP_LIMIT;
                    end
                endcase
                $fflush(log_file);
            end
        end
    endtask
`endif

    // controller state as clk_ctl sees it
    always @(dut.u_sequencer.state) begin
        if (log_file != 0) begin
            $fdisplay(log_file, "state %0.3f %0d", $realtime, dut.u_sequencer.state);
            $fflush(log_file);
        end
    end

    initial begin
        log_file = $fopen("controller.log", "w");

        // a falling edge, so that every asynchronous reset sees it
        #5 presetn = 1'b0;
        #100;
        presetn = 1'b1;
        apb_read(5'h00, value);
        $fdisplay(log_file, "reset_ctrl %0.3f %08x", $realtime, value); $fflush(log_file);
        apb_read(5'h10, value);
        $fdisplay(log_file, "id %0.3f %08x", $realtime, value); $fflush(log_file);
`include "scenario.vh"
        forever
            poll;
    end

endmodule
