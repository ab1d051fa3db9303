* line (first cut pending)
