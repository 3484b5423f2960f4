"""mystram: 256-bit Schmitt-trigger SRAM macro on IHP SG13G2. Measurement code for its benches."""
