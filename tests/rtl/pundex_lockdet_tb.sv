`timescale 1ps/1ps
module pundex_lockdet_tb;

  logic clk_div = 1'b0;
  logic rst_n = 1'b0;
  logic enable = 1'b0;
  logic dec = 1'b0;
  logic int_rail = 1'b0;
  logic lor = 1'b0;
  logic lock;

  `include "pundex_check.svh"

  pundex_lockdet dut (.*);

  always #10000 clk_div = ~clk_div;

  // votes follow the detector's own window: dec passes two flops, so the vote
  // counted at window cycle c is driven at cycle c - 2
  int k_next = 0;
  int k_now = 0;
  int ups_seen;
  logic [5:0] ahead;
  event started;

  always @(negedge clk_div) begin
    ahead = dut.cycle + 6'd2;
    if (ahead == 6'd0) begin
      k_now = k_next;
      -> started;
    end
    dec = int'(ahead) < k_now;
  end

  always @(posedge clk_div) if (dut.cycle == 6'd63) ups_seen = dut.total;

  // one whole window with this many up votes, returning just before the next
  task automatic window(input int ups);
    k_next = ups;
    @(started);
    repeat (63) @(negedge clk_div);
  endtask

  // the last window driven has closed
  task automatic settle();
    repeat (3) @(posedge clk_div);
    #1;
  endtask

  task automatic restart();
    k_next = 0;
    enable = 1'b0;
    repeat (3) @(negedge clk_div);
    enable = 1'b1;
  endtask

  initial begin
    #30000 rst_n = 1'b1;
    repeat (3) @(negedge clk_div);
    check(!lock, "reset: no lock");

    // two balanced windows lock
    restart();
    window(30);
    settle();
    check(ups_seen == 30, $sformatf("window aligned: %0d up votes", ups_seen));
    check(!lock, "one window is not enough");
    restart();
    window(30);
    window(40);
    settle();
    check(lock, "two windows within 32 +- 10 lock");

    // outside the lock limit, both ways
    restart();
    window(21);
    window(43);
    window(21);
    window(43);
    settle();
    check(!lock, "21 and 43 up votes never lock");
    restart();
    window(22);
    window(42);
    settle();
    check(lock, "22 then 42 lock");

    // once set, up to three windows beyond 16 do not clear it
    restart();
    window(32);
    window(32);
    repeat (3) window(49);
    window(32);
    repeat (3) window(15);
    window(48);
    window(16);
    window(48);
    settle();
    check(lock, "lock holds through runs of three far windows and windows at the limit");
    restart();
    window(32);
    window(32);
    repeat (3) window(49);
    settle();
    check(lock, "still locked after three far windows");
    restart();
    window(32);
    window(32);
    repeat (3) window(49);
    window(60);
    settle();
    check(!lock, "four far windows in a row clear lock");

    // a rail clears it, and a window holding a rail does not count
    restart();
    window(32);
    window(32);
    settle();
    check(lock, "locked again");
    @(negedge clk_div);
    int_rail = 1'b1;
    @(negedge clk_div);
    int_rail = 1'b0;
    #1 check(!lock, "a rail clears lock");
    window(32);
    window(32);
    window(32);
    settle();
    check(lock, "lock after clean windows");
    restart();
    window(32);
    fork
      window(32);
      begin repeat (20) @(negedge clk_div); int_rail = 1'b1; @(negedge clk_div); int_rail = 1'b0; end
    join
    window(32);
    settle();
    check(!lock, "a window holding a rail is not balanced");

    // lor and enable
    restart();
    window(32);
    window(32);
    settle();
    check(lock, "locked before lor");
    lor = 1'b1;
    @(posedge clk_div) #1;
    check(!lock, "lor clears lock");
    lor = 1'b0;
    restart();
    window(32);
    window(32);
    settle();
    check(lock, "locked before enable falls");
    enable = 1'b0;
    @(posedge clk_div) #1;
    check(!lock, "enable low clears lock");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $stop(0);
    $finish(0);
  end

endmodule
