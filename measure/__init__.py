"""Post-processing of the moonrise-lna benches, one module per bench."""
