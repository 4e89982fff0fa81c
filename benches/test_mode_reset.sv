// Reset test of the test checker

`timescale 1ns / 1ps

module test_mode_reset;

    localparam int PERIOD = 1000;

    logic       rclk = 1'b0;
    logic       rstn;
    logic       tm;
    logic       dout;
    logic       lock;
    logic [7:0] errcnt;
    logic       watching = 1'b0;
    logic [6:0] prbs = '1;
    int         misses = 0;

    test_checker dut (
        .RCLK(rclk), .RSTN(rstn), .TM(tm), .DOUT(dout), .LOCK(lock), .ERRCNT(errcnt)
    );

    task automatic check(input string step);
        // Test each output alone, since Icarus flags any concatenation as unknown
        if ($isunknown(lock) || $isunknown(errcnt)) begin
            if (misses < 5)
                $display("reset test: unknown output %s at %0t: LOCK %b, ERRCNT %b",
                         step, $realtime, lock, errcnt);
            misses++;
        end
    endtask

    // Flag every unknown output once reset has been asserted
    always @(lock, errcnt) if (watching) check("on change");

    // Send one PRBS7 bit, DOUT first and RCLK rising half a period later
    task automatic send_bit;
        logic next;
        next = prbs[6] ^ prbs[5];
        prbs = {prbs[5:0], next};
        dout = next;
        #(PERIOD / 2) rclk = 1'b1;
        #1 check("after an RCLK edge");
        #(PERIOD / 2 - 1) rclk = 1'b0;
    endtask

    task automatic send_bits(input int count);
        repeat (count) send_bit();
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // Power up with every input unknown and RCLK stopped
        #1 rstn = 1'b0;
        #100 check("in reset with TM and DOUT unknown");
        watching = 1'b1;

        // Release reset with TM high and RCLK still stopped, as before DLL_EN
        tm = 1'b1;
        dout = 1'b0;
        #100 check("in reset with TM high");
        #337 rstn = 1'b1;
        #2000 check("after reset, RCLK stopped");

        // Run the stream through seeding and checking
        send_bits(200);
        $display("reset test: after 200 bits with TM high, LOCK %b, ERRCNT %0d", lock, errcnt);

        // Hold the checker clear with TM low
        tm = 1'b0;
        #1 check("after TM fell");
        send_bits(40);

        // Assert reset again while RCLK runs
        tm = 1'b1;
        send_bits(60);
        #(PERIOD / 4) rstn = 1'b0;
        #1 check("after RSTN fell");
        send_bits(5);
        rstn = 1'b1;
        send_bits(60);

        if (misses == 0) begin
            $display("reset test: passed");
            $finish;
        end
        $fatal(1, "reset test: failed with %0d unknown outputs", misses);
    end

endmodule
