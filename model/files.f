model/lint.vlt
model/lucor_model_pkg.sv
model/step_clock.sv
model/bench_tx.sv
model/channel_fir.sv
model/channel_short.sv
model/channel_long.sv
model/channel_dfe.sv
model/ctle_stage.sv
model/la_first.sv
model/offset_comp.sv
model/la_stage.sv
model/slicer.sv
model/th_dac.sv
model/phase_interp.sv
model/demux.sv
model/lucor_chain.sv
model/lucor_front.sv
model/lucor_link_model.sv
model/lucor_dfe_link_model.sv
