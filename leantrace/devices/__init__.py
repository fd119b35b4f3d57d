"""Device table: sweeps, extraction, alpha-power fit and outputs."""
