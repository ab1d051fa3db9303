* div8 (first cut pending)
