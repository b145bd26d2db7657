# Model bench script shadowed the model package

`benches/model.py` shares its name with the `model` package. Run as a script, its own folder comes
first on `sys.path`, so `from model import design` inside `benches/loop.py` imported the bench
itself and failed as a circular import.

The script now removes its own folder from `sys.path` before it imports anything from the project,
and loads `benches/loop.py` and the other bench scripts by path.
