// ============================================================================
//  model_sweep.sv          settled words and word edges of the model
// ============================================================================

`timescale 1ns / 1ps

module model_sweep;

  localparam int  WORDS           = 16;
  localparam int  EDGES           = 6;
  localparam real STEP_NS         = 0.1;
  localparam real EDGE_SPACING_NS = 22.0;
  localparam real CHECK_NS        = 20.0;

  localparam logic [3:0] EDGE_WORDS [EDGES] = '{4'b0111, 4'b1000, 4'b0111, 4'b0000, 4'b1111, 4'b0000};

  logic [3:0] b = 4'b0000;
  real        phase_deg;
  real        gain_db;
  logic       settled;
  real        settled_phase [WORDS];

  lasquad_model model (
    .b         (b),
    .phase_deg (phase_deg),
    .gain_db   (gain_db),
    .settled   (settled)
  );

  string sweep_path;
  string edges_path;
  int    sweep_file;
  int    edges_file;

  initial begin
    if (!$value$plusargs("sweep=%s", sweep_path) || !$value$plusargs("edges=%s", edges_path))
      $fatal(1, "give +sweep=PATH and +edges=PATH");
    sweep_file = $fopen(sweep_path, "w");
    edges_file = $fopen(edges_path, "w");
    if (sweep_file == 0 || edges_file == 0)
      $fatal(1, "cannot write %s or %s", sweep_path, edges_path);

    // settled words
    $fdisplay(sweep_file, "word frequency_hz s11_re s11_im s21_re s21_im s22_re s22_im");
    wait (settled);
    for (int word = 0; word < WORDS; word++) begin
      b = word[3:0];
      #(STEP_NS);
      wait (settled);
      model.write_present(sweep_file, b);
      settled_phase[word] = phase_deg;
    end
    $fdisplay(sweep_file, "end");
    $fclose(sweep_file);

    // word edges
    // Each edge falls on a step of the model, and the phase is read half a
    // step after edge + CHECK_NS, so that it is the value the model took at
    // edge + CHECK_NS whatever order the two processes run in.
    $fdisplay(edges_file, "edge_ns word phase_deg settled_deg");
    b = EDGE_WORDS[0];
    #(STEP_NS);
    wait (settled);
    for (int edge_number = 1; edge_number < EDGES; edge_number++) begin
      real edge_ns;
      b = EDGE_WORDS[edge_number];
      edge_ns = $realtime;
      #(CHECK_NS + 0.5 * STEP_NS);
      $fdisplay(edges_file, "%.3f %b %.9f %.9f", edge_ns, b, phase_deg, settled_phase[b]);
      #(EDGE_SPACING_NS - CHECK_NS - 0.5 * STEP_NS);
    end
    $fdisplay(edges_file, "end");
    $fclose(edges_file);
    $finish;
  end

endmodule
