"""davit-delay's numpy model: the bang-bang loop law and the locked code's error budget."""
