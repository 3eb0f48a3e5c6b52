"""Loop model: parameter fit, loop equations and the SystemVerilog model."""
