"""Error and noise model of the Kolbri macro and the bench that feeds it."""
