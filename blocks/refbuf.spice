* refbuf (first cut pending)
