Model bench operating point at fast_hot
=======================================

The first model bench held three copies of the top cell in one deck: the channel, its front end
alone and the channel without its load. In the whole sign-off run on commit 7c33d9a its operating
point at fast_hot failed dynamic gmin, true gmin and source stepping, and ngspice's transient
fallback then ran for more than 17 minutes before the process was ended. The same deck at
fast_cold took 19 minutes. Each copy alone, cut from the same deck and run with the same models
and extracted cells, converged by dynamic gmin stepping in seconds.

The bench now runs the three copies as three decks, one after the other. The front end's
collectors are held at the ladder level that the channel deck prints, which the combined deck
took from its own operating point. The model bench at fast_hot then completed in 54 s (``signoff sim signoff/alnis.toml model
--corner fast_hot`` on the working tree of commit 7c33d9a, drawn blocks extracted), and every
corner completed in the later whole runs.
