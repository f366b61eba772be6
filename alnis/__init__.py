"""Post-processing for the ALNIS testbenches."""
