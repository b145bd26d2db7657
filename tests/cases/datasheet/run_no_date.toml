commit = "0123abc"
job = "a test record"
