"""north-pulse measurement and bench code."""
