# Files of the logic bench (iverilog -g2012 -f model/logic.f, from the project's root);
# benches/logic.py puts its --rtl file in place of rtl/sar_logic.sv
model/melsense_model.sv
model/logic_tb.sv
rtl/sar_logic.sv
