# Ibastil error and noise model
