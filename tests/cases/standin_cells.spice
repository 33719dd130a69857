* stand-in leaf cells: the behavioural top cell holds everything
