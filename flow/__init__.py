"""The stock OpenROAD flow of the sequencers and its report reader."""
