`timescale 1ns / 1ps

module read_bench;

  logic        rst = 0, smp_ref = 0, inj = 0, smp_sig = 0, pre = 0, rd_ref = 0, rd_sig = 0, exc = 0;
  logic [31:0] sel = 0;
  logic [3:0]  gain_code = 0, offset_code = 0;
  real         out;

  errcap_channel dut (.*);

  localparam real READ = 200.0;
  localparam real STEP = 0.5;

  // one entry a line: first row, rows read, gain code, offset code, excitation (0 stopped, 1 running,
  // 2 running with the last read's falling edge held), then the Csol of each row read
  localparam int MOST_ROWS = 8;
  localparam int STOPPED = 0, RUNNING = 1, HELD = 2;
  int  first [$], count [$], gain [$], offset [$], excited [$];
  real csol [$];                       // MOST_ROWS a line

  task load_reads();
    string path, line;
    integer file, fields, row, rows, gain_value, offset_value, excitation;
    real farads [MOST_ROWS];
    if (!$value$plusargs("reads=%s", path)) $fatal(1, "read_bench: no +reads=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "read_bench: cannot open %s", path);
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      if (line.len() == 0 || line == "\n") continue;
      fields = $sscanf(line, "%d %d %d %d %d %f %f %f %f %f %f %f %f", row, rows, gain_value, offset_value,
                       excitation, farads[0], farads[1], farads[2], farads[3], farads[4], farads[5], farads[6],
                       farads[7]);
      if (fields < 6 || rows < 1 || rows > MOST_ROWS || fields != 5 + rows)
        $fatal(1, "read_bench: %s: cannot read line '%s'", path, line);
      if (row < 0 || row > 31 || gain_value < 0 || gain_value > 15 || offset_value < 0 || offset_value > 15 ||
          excitation < STOPPED || excitation > HELD)
        $fatal(1, "read_bench: %s: bad entry '%s'", path, line);
      for (int index = 0; index < rows; index++)
        if (!(farads[index] > 0.0)) $fatal(1, "read_bench: %s: bad Csol in '%s'", path, line);
      first.push_back(row);
      count.push_back(rows);
      gain.push_back(gain_value);
      offset.push_back(offset_value);
      for (int index = 0; index < MOST_ROWS; index++) csol.push_back(farads[index]);
      excited.push_back(excitation);
    end
    $fclose(file);
  endtask

  // phases of one read on the sequencer's edges; inj and rd_sig run on into the next read
  task automatic phases(real at, int excitation, bit first_read);
    rst     = at < 37.5;
    smp_ref = at >= 45.0 && at < 57.5;
    inj     = at >= 65.0 || (!first_read && at < 2.5);
    smp_sig = at >= 70.0 && at < 112.5;
    pre     = (at >= 120.0 && at < 122.5) || (at >= 165.0 && at < 167.5);
    rd_ref  = at >= 125.0 && at < 162.5;
    rd_sig  = at >= 170.0 || (!first_read && at < 7.5);
    case (excitation)
      RUNNING: exc = (at >= 30.0 && at < 80.0) || (at >= 130.0 && at < 180.0);
      HELD:    exc = at >= 30.0 && at < 180.0;
      default: exc = 0;
    endcase
  endtask

  initial begin
    int  plan_entry [$], plan_index [$], plan_row [$];
    real start, reference, reference_hold;
    load_reads();
    #0.1;
    $display("monitor %.9e", dut.monitor_capacitance());

    // the previous row in scan order, then the measured rows, for every entry
    foreach (first[entry])
      for (int index = -1; index < count[entry]; index++) begin
        plan_entry.push_back(entry);
        plan_index.push_back(index);
        plan_row.push_back((first[entry] + index + 32) % 32);
      end

    foreach (plan_row[read]) begin
      int entry;
      entry = plan_entry[read];
      if (plan_index[read] < 0) begin
        gain_code = gain[entry];
        offset_code = offset[entry];
        for (int row = 0; row < 30; row++) dut.set_csol(row, 80e-15);
        for (int index = 0; index < count[entry]; index++)
          if ((first[entry] + index) % 32 < 30) dut.set_csol((first[entry] + index) % 32, csol[entry * MOST_ROWS + index]);
      end
      sel = 32'b1 << plan_row[read];
      for (real at = 0.0; at < READ; at += STEP) begin
        phases(at, excited[entry] == HELD && plan_index[read] < count[entry] - 1 ? RUNNING : excited[entry],
               read == 0);
        if (read > 0 && plan_index[read - 1] >= 0 && at == 7.0)
          $display("read %0d %0d reference %.9e signal %.9e start %.9e reference_hold %.9e",
                   plan_entry[read - 1], plan_index[read - 1], reference, out, start, reference_hold);
        if (plan_index[read] >= 0 && at == 79.0) begin
          start = dut.signal_hold();
          reference_hold = dut.reference_hold();
        end
        if (plan_index[read] >= 0 && at == 162.0) reference = out;
        #STEP;
      end
    end

    // the last signal read ends in the next read's reset
    for (real at = 0.0; at <= 7.0; at += STEP) begin
      phases(at, STOPPED, 0);
      if (at == 7.0)
        $display("read %0d %0d reference %.9e signal %.9e start %.9e reference_hold %.9e",
                 plan_entry[$], plan_index[$], reference, out, start, reference_hold);
      #STEP;
    end
    $finish;
  end

endmodule
