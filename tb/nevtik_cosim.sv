// Nevtik counter in the whole-circuit run
`timescale 1ns/1ps

module nevtik_cosim #(
  parameter real RESET_RELEASE_NS = 100.0,
  parameter string LOG_FILE = "main_counter.txt"
) (
  input  logic [0:0] from_analog,
  output logic [1:0] to_analog
);

  // Speeds of the conversions in order: fast at power-up, fast settled, fine
  localparam int CONVERSIONS = 3;
  localparam logic [CONVERSIONS-1:0] FINE = 3'b100;
  localparam real HALF_PERIOD_NS = 5.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic speed = 1'b0;
  logic finished = 1'b0;
  logic sel_fine, done;
  logic [17:0] count_high, count_low;
  wire osc = from_analog[0];

  // d_cosim maps the first bit of a vector to the port's most significant bit
  assign to_analog = {sel_fine, finished};

  nevtik_counter counter (
    .clk, .rst_n, .start, .speed, .osc,
    .sel_fine, .count_high, .count_low, .done
  );

  // Run the clock inside Icarus, so that ngspice takes no time point for its edges
  always #(HALF_PERIOD_NS) clk = ~clk;

  // Log every change of osc and the conversions for the post-processing
  integer log;
  initial begin
    log = $fopen(LOG_FILE, "w");
    $fdisplay(log, "clock_ns %.3f %.3f", 2 * HALF_PERIOD_NS, HALF_PERIOD_NS);
    $fflush(log);
  end

  always @(osc) begin
    $fdisplay(log, "osc %.3f %0d", $realtime, osc);
    $fflush(log);
  end

  // Release reset 0.1 us into the supply ramp, the earliest a system can, so the hold-off alone covers settling
  initial begin
    #(RESET_RELEASE_NS) rst_n = 1'b1;
    $fdisplay(log, "reset %.3f", $realtime);
    $fflush(log);
  end

  // Request each conversion, the first during the hold-off and each later one when done rises
  int number = 0;
  int wait_cycles = 10;
  logic done_seen = 1'b0;
  logic served = 1'b0;
  logic counting = 1'b0;

  always @(posedge clk) begin
    start <= 1'b0;
    done_seen <= done;
    if (rst_n && !finished) begin
      if (wait_cycles > 0) begin
        wait_cycles <= wait_cycles - 1;
      end else if (number < CONVERSIONS && (number == 0 || (done && !done_seen))) begin
        if (number > 0) report(number - 1);
        start <= 1'b1;
        speed <= FINE[number];
        served <= number == 0;
        counting <= 1'b0;
        number <= number + 1;
        $fdisplay(log, "request %0d %.3f %0d", number, $realtime, FINE[number]);
        $fflush(log);
      end else if (number == CONVERSIONS && done && !done_seen) begin
        report(number - 1);
        finished <= 1'b1;
      end
      // A later request is served when done falls, and its counts clear then
      if (done_seen && !done) served <= 1'b1;
      if (served && !counting && (count_high != 0 || count_low != 0)) begin
        counting <= 1'b1;
        $fdisplay(log, "counting %0d %.3f", number - 1, $realtime);
        $fflush(log);
      end
    end
  end

  task automatic report(input int index);
    $fdisplay(log, "done %0d %.3f %0d %0d %0d", index, $realtime, sel_fine, count_high, count_low);
    $fflush(log);
  endtask

endmodule
