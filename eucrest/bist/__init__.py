"""Code-density BIST of the flash: stimuli, the behavioural converter and the estimator."""
