* tdc (first cut pending)
