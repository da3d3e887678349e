# Files of the model's temperature sweep (iverilog -g2012 -f model/sweep.f, from the project's root)
model/melsense_model.sv
model/sweep_tb.sv
rtl/sar_logic.sv
