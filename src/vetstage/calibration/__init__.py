"""The statistics-based estimator of the DAC step sizes and the behavioural converter it calibrates."""
