// Sequencer of the differential foster-mux, with the track and hold of its flip-around sampler.
`timescale 1ns/1ps

module fd_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [1:0] ch,
    input  logic       sample,
    output logic       ready,
    output logic       bias_en,
    output logic       ota_en,
    output logic [3:0] sel,
    output logic       out_en,
    output logic       track,
    output logic       equalise,
    output logic       ph_en
);

  sequencer_core #(.DIFFERENTIAL(1'b1)) core (
      .clk(clk), .rst_n(rst_n), .en(en), .ch(ch), .sample(sample),
      .ready(ready), .bias_en(bias_en), .ota_en(ota_en), .sel(sel), .out_en(out_en),
      .track(track), .equalise(equalise), .ph_en(ph_en)
  );

endmodule
