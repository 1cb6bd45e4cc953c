"""dally-tia measurement and post-processing scripts."""
