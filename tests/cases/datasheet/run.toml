commit = "0123abc"
date = "2026-12-21"
job = "a test record"
