"""Arc, Voltage and Environment Regression Sampler."""
