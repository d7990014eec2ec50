Test inputs that the project writes itself go here.
