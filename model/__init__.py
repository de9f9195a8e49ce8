"""scikit-rf model of moonrise-lna from separately simulated blocks."""
