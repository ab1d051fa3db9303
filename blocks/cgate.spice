* cgate (first cut pending)
