# Ibastil offset extraction
