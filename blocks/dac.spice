* dac (first cut pending)
