# Layout, DRC and extraction
