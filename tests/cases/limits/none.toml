# limits fixture without corners, written for the tests
kind = "analog"
