rtl/clock_inverter.sv
rtl/reset_sync.sv
rtl/clock_buffer.sv
rtl/word_capture.sv
rtl/phase_detector.sv
rtl/select_map.sv
rtl/phase_step.sv
rtl/cdr_loop.sv
rtl/offset_cal.sv
rtl/phase_sweep.sv
rtl/track_detector.sv
rtl/prbs_generator.sv
rtl/prbs_checker.sv
rtl/lane_registers.sv
rtl/lane_sequencer.sv
rtl/lane_logic.sv
