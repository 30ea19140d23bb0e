* empty model file for the section reader's tests
