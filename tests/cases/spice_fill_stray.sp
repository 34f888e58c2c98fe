${title} for the template tests
* costs $ 5 a line
.end
