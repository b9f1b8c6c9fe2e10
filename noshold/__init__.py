"""noshold: product code of the noshold track-and-hold macro (measurements, trim, model)."""
