"""Figure extraction for the ikaria benches."""
