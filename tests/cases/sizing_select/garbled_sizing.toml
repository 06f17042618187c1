# deliberate test case: a table that is never closed
[widedrive__inv_8
fingers = 10
