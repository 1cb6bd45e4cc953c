"""The stock OpenROAD flow of tia_wake_seq and its report reader."""
